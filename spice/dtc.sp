* DTC: 11-bit inverter chain with MOS capacitor loads and a code register clocked by its own output
.subckt dtc in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdd vss

* stage U1: c10, first half (512 LSB)
* weak driver, twice minimum length against flicker noise; its current sets the delay per capacitor
xm_nu1_n nu1 in vss vss sg13_lv_nmos w=2.2u l=0.26u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u
xm_nu1_p nu1 in vdd vdd sg13_lv_pmos w=4.4u l=0.26u ng=2 ad=0.748p as=1.5p pd=5.08u ps=10.2u
* estimated wire load
c_nu1_wire nu1 vss 3f
* Gate capacitor, 0.5 um long so the channel follows a 100 ps ramp. Its source and drain
* are driven to vss (on) or vdd (off), so no node floats and nothing is stored between cycles.
xm_nu1_cap10 nu1_x10 nu1 nu1_x10 vss sg13_lv_nmos w=49.37u l=0.5u ng=17 ad=8.89p as=8.89p pd=58.4u ps=58.4u
* bit driver, NMOS at 0.3 of the capacitor width keeps its RC far below the ramp
xm_nu1_drv10n nu1_x10 s10 vss vss sg13_lv_nmos w=14.81u l=0.13u ng=5 ad=3.02p as=3.02p pd=19.8u ps=19.8u
xm_nu1_drv10p nu1_x10 s10 vdd vdd sg13_lv_pmos w=7.41u l=0.13u ng=3 ad=1.68p as=1.68p pd=11.2u ps=11.2u
* follower, fast against the node ramp because its lag is what bends the delay curve
xm_nu1_fn nu1_f nu1 vss vss sg13_lv_nmos w=1.5u l=0.26u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xm_nu1_fp nu1_f nu1 vdd vdd sg13_lv_pmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* stage U2: c10, second half (512 LSB)
xm_nu2_n nu2 nu1_f vss vss sg13_lv_nmos w=2.2u l=0.26u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u
xm_nu2_p nu2 nu1_f vdd vdd sg13_lv_pmos w=4.4u l=0.26u ng=2 ad=0.748p as=1.5p pd=5.08u ps=10.2u
c_nu2_wire nu2 vss 3f
xm_nu2_cap10 nu2_x10 nu2 nu2_x10 vss sg13_lv_nmos w=49.37u l=0.5u ng=17 ad=8.89p as=8.89p pd=58.4u ps=58.4u
xm_nu2_drv10n nu2_x10 s10 vss vss sg13_lv_nmos w=14.81u l=0.13u ng=5 ad=3.02p as=3.02p pd=19.8u ps=19.8u
xm_nu2_drv10p nu2_x10 s10 vdd vdd sg13_lv_pmos w=7.41u l=0.13u ng=3 ad=1.68p as=1.68p pd=11.2u ps=11.2u
xm_nu2_fn nu2_f nu2 vss vss sg13_lv_nmos w=1.5u l=0.26u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xm_nu2_fp nu2_f nu2 vdd vdd sg13_lv_pmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* stage U3: c9 (512 LSB)
xm_nu3_n nu3 nu2_f vss vss sg13_lv_nmos w=2.2u l=0.26u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u
xm_nu3_p nu3 nu2_f vdd vdd sg13_lv_pmos w=4.4u l=0.26u ng=2 ad=0.748p as=1.5p pd=5.08u ps=10.2u
c_nu3_wire nu3 vss 3f
xm_nu3_cap9 nu3_x9 nu3 nu3_x9 vss sg13_lv_nmos w=49.17u l=0.5u ng=17 ad=8.85p as=8.85p pd=58.2u ps=58.2u
xm_nu3_drv9n nu3_x9 s9 vss vss sg13_lv_nmos w=14.75u l=0.13u ng=5 ad=3.01p as=3.01p pd=19.7u ps=19.7u
xm_nu3_drv9p nu3_x9 s9 vdd vdd sg13_lv_pmos w=7.38u l=0.13u ng=3 ad=1.67p as=1.67p pd=11.2u ps=11.2u
xm_nu3_fn nu3_f nu3 vss vss sg13_lv_nmos w=1.5u l=0.26u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xm_nu3_fp nu3_f nu3 vdd vdd sg13_lv_pmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* stage V: c8 (256 LSB)
xm_nv_n nv nu3_f vss vss sg13_lv_nmos w=2.2u l=0.26u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u
xm_nv_p nv nu3_f vdd vdd sg13_lv_pmos w=4.4u l=0.26u ng=2 ad=0.748p as=1.5p pd=5.08u ps=10.2u
c_nv_wire nv vss 3f
xm_nv_cap8 nv_x8 nv nv_x8 vss sg13_lv_nmos w=23.91u l=0.5u ng=8 ad=4.06p as=5.08p pd=26.6u ps=33.3u
xm_nv_drv8n nv_x8 s8 vss vss sg13_lv_nmos w=7.17u l=0.13u ng=3 ad=1.63p as=1.63p pd=10.9u ps=10.9u
xm_nv_drv8p nv_x8 s8 vdd vdd sg13_lv_pmos w=3.58u l=0.13u ng=2 ad=0.609p as=1.22p pd=4.26u ps=8.52u
xm_nv_fn nv_f nv vss vss sg13_lv_nmos w=1.5u l=0.26u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xm_nv_fp nv_f nv vdd vdd sg13_lv_pmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* stage D1: c7 (128 LSB)
xm_nd1_n nd1 nv_f vss vss sg13_lv_nmos w=2.2u l=0.26u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u
xm_nd1_p nd1 nv_f vdd vdd sg13_lv_pmos w=4.4u l=0.26u ng=2 ad=0.748p as=1.5p pd=5.08u ps=10.2u
c_nd1_wire nd1 vss 3f
xm_nd1_cap7 nd1_x7 nd1 nd1_x7 vss sg13_lv_nmos w=11.64u l=0.5u ng=4 ad=1.98p as=2.97p pd=13u ps=19.5u
xm_nd1_drv7n nd1_x7 s7 vss vss sg13_lv_nmos w=3.49u l=0.13u ng=2 ad=0.593p as=1.19p pd=4.17u ps=8.34u
xm_nd1_drv7p nd1_x7 s7 vdd vdd sg13_lv_pmos w=1.75u l=0.13u ng=1 ad=0.595p as=0.595p pd=4.18u ps=4.18u
xm_nd1_fn nd1_f nd1 vss vss sg13_lv_nmos w=1.5u l=0.26u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xm_nd1_fp nd1_f nd1 vdd vdd sg13_lv_pmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* stage D2: c5 and c6 (32 and 64 LSB)
xm_nd2_n nd2 nd1_f vss vss sg13_lv_nmos w=2.2u l=0.26u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u
xm_nd2_p nd2 nd1_f vdd vdd sg13_lv_pmos w=4.4u l=0.26u ng=2 ad=0.748p as=1.5p pd=5.08u ps=10.2u
c_nd2_wire nd2 vss 3f
xm_nd2_cap5 nd2_x5 nd2 nd2_x5 vss sg13_lv_nmos w=2.9u l=0.5u ng=1 ad=0.986p as=0.986p pd=6.48u ps=6.48u
xm_nd2_drv5n nd2_x5 s5 vss vss sg13_lv_nmos w=0.87u l=0.13u ng=1 ad=0.296p as=0.296p pd=2.42u ps=2.42u
xm_nd2_drv5p nd2_x5 s5 vdd vdd sg13_lv_pmos w=0.43u l=0.13u ng=1 ad=0.146p as=0.146p pd=1.54u ps=1.54u
xm_nd2_cap6 nd2_x6 nd2 nd2_x6 vss sg13_lv_nmos w=5.82u l=0.5u ng=2 ad=0.989p as=1.98p pd=6.5u ps=13u
xm_nd2_drv6n nd2_x6 s6 vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1 ad=0.595p as=0.595p pd=4.18u ps=4.18u
xm_nd2_drv6p nd2_x6 s6 vdd vdd sg13_lv_pmos w=0.88u l=0.13u ng=1 ad=0.299p as=0.299p pd=2.44u ps=2.44u
* follower at twice the size, as it drives the doubled LSB stage
xm_nd2_fn nd2_f nd2 vss vss sg13_lv_nmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm_nd2_fp nd2_f nd2 vdd vdd sg13_lv_pmos w=6u l=0.26u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u

* stage L: c0 to c4 (1 to 16 LSB). Driver, follower, wire and load are twice those of a weak
* stage, so a capacitor here counts half and the LSB capacitor stays above minimum width.
xm_nl_n nl nd2_f vss vss sg13_lv_nmos w=4.4u l=0.26u ng=2 ad=0.748p as=1.5p pd=5.08u ps=10.2u
xm_nl_p nl nd2_f vdd vdd sg13_lv_pmos w=8.8u l=0.26u ng=3 ad=1.99p as=1.99p pd=13.1u ps=13.1u
c_nl_wire nl vss 6f
xm_nl_cap0 nl_x0 nl nl_x0 vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_nl_drv0n nl_x0 s0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_nl_drv0p nl_x0 s0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_nl_cap1 nl_x1 nl nl_x1 vss sg13_lv_nmos w=0.308u l=0.5u ng=1 ad=0.105p as=0.105p pd=1.3u ps=1.3u
xm_nl_drv1n nl_x1 s1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_nl_drv1p nl_x1 s1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_nl_cap2 nl_x2 nl nl_x2 vss sg13_lv_nmos w=0.6615u l=0.5u ng=1 ad=0.225p as=0.225p pd=2u ps=2u
xm_nl_drv2n nl_x2 s2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm_nl_drv2p nl_x2 s2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_nl_cap3 nl_x3 nl nl_x3 vss sg13_lv_nmos w=1.361u l=0.5u ng=1 ad=0.463p as=0.463p pd=3.4u ps=3.4u
xm_nl_drv3n nl_x3 s3 vss vss sg13_lv_nmos w=0.41u l=0.13u ng=1 ad=0.139p as=0.139p pd=1.5u ps=1.5u
xm_nl_drv3p nl_x3 s3 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xm_nl_cap4 nl_x4 nl nl_x4 vss sg13_lv_nmos w=2.704u l=0.5u ng=1 ad=0.919p as=0.919p pd=6.09u ps=6.09u
xm_nl_drv4n nl_x4 s4 vss vss sg13_lv_nmos w=0.81u l=0.13u ng=1 ad=0.275p as=0.275p pd=2.3u ps=2.3u
xm_nl_drv4p nl_x4 s4 vdd vdd sg13_lv_pmos w=0.41u l=0.13u ng=1 ad=0.139p as=0.139p pd=1.5u ps=1.5u
xm_nl_fn out nl vss vss sg13_lv_nmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm_nl_fp out nl vdd vdd sg13_lv_pmos w=6u l=0.26u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u
* dummy gate on out, so the last follower sees the load of a doubled driver
xm_dummy_n dummy out vss vss sg13_lv_nmos w=4.4u l=0.26u ng=2 ad=0.748p as=1.5p pd=5.08u ps=10.2u
xm_dummy_p dummy out vdd vdd sg13_lv_pmos w=8.8u l=0.26u ng=3 ad=1.99p as=1.99p pd=13.1u ps=13.1u

* register clock from out
xm_ckb_n ckb out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_ckb_p ckb out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_ck_n ck ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_ck_p ck ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* Code register: master TG (open while ck is low), inverter, slave TG, then a static buffer into
* the bit drivers. Only minimum devices switch when a code arrives, which can happen while an edge
* is in flight (CKL at 60 % of the period at slow). The buffers of c8, c9 and c10 are 2, 4 and 8
* times wider because their drivers load them with up to 85 fF and must settle soon after CKD rises.
* Weak keepers (0.15/0.5 um, an eighth of a TG) hold both latch nodes. Without them the floating
* nodes left the operating point unsolvable at ss and -40 C.
* bit 0
xm_master0_n c0 ckb m0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_master0_p c0 ck m0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid0_n mb0 m0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid0_p mb0 m0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_slave0_n mb0 ck sb0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_slave0_p mb0 ckb sb0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf0_n s0 sb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf0_p s0 sb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_keep_m0_n m0 mb0 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_m0_p m0 mb0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s0_n sb0 s0 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s0_p sb0 s0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* bit 1
xm_master1_n c1 ckb m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_master1_p c1 ck m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid1_n mb1 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid1_p mb1 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_slave1_n mb1 ck sb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_slave1_p mb1 ckb sb1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf1_n s1 sb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf1_p s1 sb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_keep_m1_n m1 mb1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_m1_p m1 mb1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s1_n sb1 s1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s1_p sb1 s1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* bit 2
xm_master2_n c2 ckb m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_master2_p c2 ck m2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid2_n mb2 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid2_p mb2 m2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_slave2_n mb2 ck sb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_slave2_p mb2 ckb sb2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf2_n s2 sb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf2_p s2 sb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_keep_m2_n m2 mb2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_m2_p m2 mb2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s2_n sb2 s2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s2_p sb2 s2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* bit 3
xm_master3_n c3 ckb m3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_master3_p c3 ck m3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid3_n mb3 m3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid3_p mb3 m3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_slave3_n mb3 ck sb3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_slave3_p mb3 ckb sb3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf3_n s3 sb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf3_p s3 sb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_keep_m3_n m3 mb3 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_m3_p m3 mb3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s3_n sb3 s3 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s3_p sb3 s3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* bit 4
xm_master4_n c4 ckb m4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_master4_p c4 ck m4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid4_n mb4 m4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid4_p mb4 m4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_slave4_n mb4 ck sb4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_slave4_p mb4 ckb sb4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf4_n s4 sb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf4_p s4 sb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_keep_m4_n m4 mb4 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_m4_p m4 mb4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s4_n sb4 s4 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s4_p sb4 s4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* bit 5
xm_master5_n c5 ckb m5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_master5_p c5 ck m5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid5_n mb5 m5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid5_p mb5 m5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_slave5_n mb5 ck sb5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_slave5_p mb5 ckb sb5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf5_n s5 sb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf5_p s5 sb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_keep_m5_n m5 mb5 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_m5_p m5 mb5 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s5_n sb5 s5 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s5_p sb5 s5 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* bit 6
xm_master6_n c6 ckb m6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_master6_p c6 ck m6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid6_n mb6 m6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid6_p mb6 m6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_slave6_n mb6 ck sb6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_slave6_p mb6 ckb sb6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf6_n s6 sb6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf6_p s6 sb6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_keep_m6_n m6 mb6 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_m6_p m6 mb6 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s6_n sb6 s6 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s6_p sb6 s6 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* bit 7
xm_master7_n c7 ckb m7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_master7_p c7 ck m7 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid7_n mb7 m7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid7_p mb7 m7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_slave7_n mb7 ck sb7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_slave7_p mb7 ckb sb7 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf7_n s7 sb7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf7_p s7 sb7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_keep_m7_n m7 mb7 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_m7_p m7 mb7 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s7_n sb7 s7 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s7_p sb7 s7 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* bit 8
xm_master8_n c8 ckb m8 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_master8_p c8 ck m8 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid8_n mb8 m8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid8_p mb8 m8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_slave8_n mb8 ck sb8 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_slave8_p mb8 ckb sb8 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf8_n s8 sb8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_buf8_p s8 sb8 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm_keep_m8_n m8 mb8 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_m8_p m8 mb8 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s8_n sb8 s8 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s8_p sb8 s8 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* bit 9
xm_master9_n c9 ckb m9 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_master9_p c9 ck m9 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid9_n mb9 m9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid9_p mb9 m9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_slave9_n mb9 ck sb9 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_slave9_p mb9 ckb sb9 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf9_n s9 sb9 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xm_buf9_p s9 sb9 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xm_keep_m9_n m9 mb9 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_m9_p m9 mb9 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s9_n sb9 s9 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s9_p sb9 s9 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* bit 10
xm_master10_n c10 ckb m10 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_master10_p c10 ck m10 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid10_n mb10 m10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_mid10_p mb10 m10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm_slave10_n mb10 ck sb10 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_slave10_p mb10 ckb sb10 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_buf10_n s10 sb10 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xm_buf10_p s10 sb10 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 ad=0.816p as=1.63p pd=5.48u ps=11u
xm_keep_m10_n m10 mb10 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_m10_p m10 mb10 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s10_n sb10 s10 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s10_p sb10 s10 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends
