* DCO core: complementary cross-coupled pair on a PMOS tail mirror
.subckt dco_core p n bias vdd vss

* cross-coupled pairs
xmn1 p n vss vss sg13_lv_nmos w=160u l=0.13u ng=80 ad=24p as=24.8p pd=184u ps=189u  $ wide for gm at low overdrive, loop gain 3 at slow
xmn2 n p vss vss sg13_lv_nmos w=160u l=0.13u ng=80 ad=24p as=24.8p pd=184u ps=189u
xmp1 p n tail vdd sg13_lv_pmos w=320u l=0.13u ng=160 ad=48p as=48.8p pd=368u ps=373u  $ twice the NMOS, balances gm and centres the common mode
xmp2 n p tail vdd sg13_lv_pmos w=320u l=0.13u ng=160 ad=48p as=48.8p pd=368u ps=373u

* tail mirror, 16:1
* The diode is four times longer than the tail and its threshold is lower, so the mirror gives a little
* under 16:1. The reference resistor is trimmed for 4 mA at tt with this pair.
xmt tail bias vdd vdd sg13_lv_pmos w=2048u l=1.2u ng=256 ad=307.2p as=309.6p pd=2124.8u ps=2141.4u  $ W/L of 512/0.3 for headroom at 1.14 V, 16 times the area for flicker
xmr bias bias vdd vdd sg13_lv_pmos w=512u l=4.8u ng=64 ad=76.8p as=79.2p pd=531.2u ps=547.8u                $ a sixteenth of the tail's W/L at the tail's area, because its flicker reaches the tail 16 times larger
xrref bias vss vss rppd w=2u l=18u                                                                          $ 2.4 kohm, sets 4 mA in the core at tt

* bias filter and tail decoupling
xcbias vdd bias cap_cmim w=20u l=20u                                                      $ 0.6 pF, holds the mirror gate against the tail swing
xctail tail vss cap_cmim w=20u l=20u                                                      $ 0.6 pF, shorts the 2f tail ripple

* estimated wire loads
cwp p vss 15f
cwn n vss 15f
cwtail tail vss 20f
cwbias bias vss 5f
.ends dco_core
