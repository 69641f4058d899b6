* DCO clock buffer: AC-coupled self-biased inverter chains from the tank to CKV and CKVB
.subckt dco_clkbuf p n ckv ckvb vdd vss

* ckv chain, from p
xcp p ap cap_cmim w=7u l=7u                                                           $ 75 fF, keeps about 80 % of the tank swing on the first gate
xrp ap bp vss rhigh w=0.5u l=12u                                                      $ 36 kohm, holds the first stage at its trip point
xmn1 bp ap vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u      $ minimum length, 0.18 um already loses the duty at slow 3.7 GHz
xmp1 bp ap vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u   $ twice the NMOS, self-bias near mid-supply
xmn2 cp bp vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u      $ same as the first stage, so its trip point matches the self-bias
xmp2 cp bp vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmn3 dp cp vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u      $ tapers by 1.3 and 1.5 toward the output
xmp3 dp cp vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn4 ckv dp vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u   $ drives the 49 fF of the first divider cell and the re-timer
xmp4 ckv dp vdd vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* ckvb chain, from n, sized as the ckv chain
xcn n an cap_cmim w=7u l=7u
xrn an bn vss rhigh w=0.5u l=12u
xmn5 bn an vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmp5 bn an vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmn6 cn bn vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmp6 cn bn vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmn7 dn cn vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp7 dn cn vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn8 ckvb dn vss vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmp8 ckvb dn vdd vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* cross-coupled pair
* A weak latch between the third-stage outputs pulls the two chains into antiphase. Without it both
* chains lose the same few percent of duty at slow near the top band, which the latch cancels.
xmx1 dn dp vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ a quarter of the third stage, corrects duty without latching up
xmx2 dn dp vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmx3 dp dn vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmx4 dp dn vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* estimated wire loads
cwp p vss 3f
cwn n vss 3f
cwap ap vss 2f
cwan an vss 2f
cwbp bp vss 1f
cwbn bn vss 1f
cwcp cp vss 1f
cwcn cn vss 1f
cwdp dp vss 2f
cwdn dn vss 2f
cwo ckv vss 3f
cwob ckvb vss 3f
.ends dco_clkbuf
