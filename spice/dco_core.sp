* DCO core: complementary cross-coupled pair on a PMOS tail mirror
.subckt dco_core p n bias vdd vss

* cross-coupled pairs
xmn1 p n vss vss sg13_lv_nmos w=160u l=0.13u ng=80 ad=24p as=24.8p pd=184u ps=189u  $ wide for gm at low overdrive, loop gain 3 at slow
xmn2 n p vss vss sg13_lv_nmos w=160u l=0.13u ng=80 ad=24p as=24.8p pd=184u ps=189u
xmp1 p n tail vdd sg13_lv_pmos w=320u l=0.13u ng=160 ad=48p as=48.8p pd=368u ps=373u  $ twice the NMOS, balances gm and centres the common mode
xmp2 n p tail vdd sg13_lv_pmos w=320u l=0.13u ng=160 ad=48p as=48.8p pd=368u ps=373u

* tail mirror, 16:1
xmt tail bias vdd vdd sg13_lv_pmos w=512u l=0.3u ng=128 ad=76.8p as=78.3p pd=550u ps=559u  $ 16 times the diode at low overdrive, for headroom at 1.14 V
xmr bias bias vdd vdd sg13_lv_pmos w=32u l=0.3u ng=8 ad=4.8p as=6.3p pd=34u ps=43u
xrref bias vss vss rppd w=2u l=16u                                                        $ 2.1 kohm, 0.27 mA reference at tt

* bias filter and tail decoupling
xcbias vdd bias cap_cmim w=20u l=20u                                                      $ 0.6 pF, holds the mirror gate against the tail swing
xctail tail vss cap_cmim w=20u l=20u                                                      $ 0.6 pF, shorts the 2f tail ripple

* estimated wire loads
cwp p vss 15f
cwn n vss 15f
cwtail tail vss 20f
cwbias bias vss 5f
.ends dco_core
