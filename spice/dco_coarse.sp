* DCO coarse bank: binary MIM pairs with NMOS switches
.subckt dco_coarse p n b0 b1 b2 b3 b4 vdd vss

* fixed tank capacitor
xcfix p n cap_cmim w=13.6u l=13.6u  $ 0.28 pF, puts the top band near 3.52 GHz at tt

* bit 0
xe0 en0 b0 vdd vss sg13g2_inv_1  $ a set bit opens the switch and raises the frequency
xo0 off0 en0 vdd vss sg13g2_inv_1
xcp0 p a0 cap_cmim w=5.270u l=5.270u  $ 42 fF a side, one band step
xcn0 n m0 cap_cmim w=5.270u l=5.270u
xs0 a0 en0 m0 vss sg13_lv_nmos w=14.9u l=0.13u ng=6 ad=2.235p as=3.179p pd=16.7u ps=22.43u  $ switch Q about 30 at 3.2 GHz, scaled with its capacitor
xda0 a0 en0 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u  $ an eighth of the switch, grounds the plates within a cycle
xdb0 m0 en0 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
xra0 a0 off0 vss rhigh w=0.5u l=18.5u  $ 60 kohm
xrb0 m0 off0 vss rhigh w=0.5u l=18.5u

* bit 1
xe1 en1 b1 vdd vss sg13g2_inv_1
xo1 off1 en1 vdd vss sg13g2_inv_1
xcp1 p a1 cap_cmim w=7.455u l=7.455u  $ 2 band steps
xcn1 n m1 cap_cmim w=7.455u l=7.455u
xs1 a1 en1 m1 vss sg13_lv_nmos w=29.8u l=0.13u ng=12 ad=4.47p as=5.414p pd=33.4u ps=39.13u  $ 2 times bit 0
xda1 a1 en1 vss vss sg13_lv_nmos w=3.725u l=0.13u ng=2 ad=0.5587p as=1.267p pd=4.325u ps=8.81u
xdb1 m1 en1 vss vss sg13_lv_nmos w=3.725u l=0.13u ng=2 ad=0.5587p as=1.267p pd=4.325u ps=8.81u
xra1 a1 off1 vss rhigh w=0.5u l=9.5u  $ 31 kohm
xrb1 m1 off1 vss rhigh w=0.5u l=9.5u

* bit 2
xe2 en2 b2 vdd vss sg13g2_inv_1
xo2 off2 en2 vdd vss sg13g2_inv_1
xcp2 p a2 cap_cmim w=10.540u l=10.540u  $ 4 band steps
xcn2 n m2 cap_cmim w=10.540u l=10.540u
xs2 a2 en2 m2 vss sg13_lv_nmos w=59.6u l=0.13u ng=24 ad=8.94p as=9.884p pd=66.8u ps=72.53u  $ 4 times bit 0
xda2 a2 en2 vss vss sg13_lv_nmos w=7.45u l=0.13u ng=3 ad=1.589p as=1.589p pd=11.21u ps=11.21u
xdb2 m2 en2 vss vss sg13_lv_nmos w=7.45u l=0.13u ng=3 ad=1.589p as=1.589p pd=11.21u ps=11.21u
xra2 a2 off2 vss rhigh w=0.5u l=4.5u  $ 15 kohm
xrb2 m2 off2 vss rhigh w=0.5u l=4.5u

* bit 3
xe3 en3 b3 vdd vss sg13g2_inv_1
xo3 off3 en3 vdd vss sg13g2_inv_1
xcp3 p a3 cap_cmim w=14.905u l=14.905u  $ 8 band steps
xcn3 n m3 cap_cmim w=14.905u l=14.905u
xs3 a3 en3 m3 vss sg13_lv_nmos w=119.2u l=0.13u ng=48 ad=17.88p as=18.82p pd=133.6u ps=139.3u  $ 8 times bit 0
xda3 a3 en3 vss vss sg13_lv_nmos w=14.9u l=0.13u ng=6 ad=2.235p as=3.179p pd=16.7u ps=22.43u
xdb3 m3 en3 vss vss sg13_lv_nmos w=14.9u l=0.13u ng=6 ad=2.235p as=3.179p pd=16.7u ps=22.43u
xra3 a3 off3 vss rhigh w=0.5u l=2u  $ 6.8 kohm
xrb3 m3 off3 vss rhigh w=0.5u l=2u

* bit 4
xe4 en4 b4 vdd vss sg13g2_inv_1
xo4 off4 en4 vdd vss sg13g2_inv_1
xcp4 p a4 cap_cmim w=21.080u l=21.080u  $ 16 band steps
xcn4 n m4 cap_cmim w=21.080u l=21.080u
xs4 a4 en4 m4 vss sg13_lv_nmos w=238.4u l=0.13u ng=96 ad=35.76p as=36.7p pd=267.2u ps=272.9u  $ 16 times bit 0
xda4 a4 en4 vss vss sg13_lv_nmos w=29.8u l=0.13u ng=12 ad=4.47p as=5.414p pd=33.4u ps=39.13u
xdb4 m4 en4 vss vss sg13_lv_nmos w=29.8u l=0.13u ng=12 ad=4.47p as=5.414p pd=33.4u ps=39.13u
xra4 a4 off4 vss rhigh w=1u l=2u  $ 3.4 kohm, a few ns on the open plates for 0.15 mS of tank loss
xrb4 m4 off4 vss rhigh w=1u l=2u

* estimated wire loads
cwp p vss 10f
cwn n vss 10f
.ends dco_coarse
