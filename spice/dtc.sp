* DTC: 11-bit chain of resistor-discharged inverters with MOS capacitor loads and a code register clocked by its own output
.subckt dtc in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdd vss

* stage U1: c10, first half (512 LSB)
* pull-up, sized only to restore the node within the low half of the reference
xm_nu1_p nu1 in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* The pull-down runs through a kit poly resistor of about 530 ohm, so the node falls as R C from
* vdd; with 512 LSB of gate that makes the range about 0.96 ns at tt, and code 0 takes about 1.9 ns
* at slow, as the loop's start trim needs there (with the two output inverters below). A resistor
* this large (16 um wide) matches far better than a transistor's current under the kit's mismatch
* models, and its delay moves less with process, supply and temperature.
xr_nu1 nu1 nu1_m vss rppd w=16u l=32.66u
* switch, its on resistance a few percent of the resistor, so its own spread barely reaches the delay
xm_nu1_n nu1_m in vss vss sg13_lv_nmos w=13.2u l=0.13u ng=4 ad=2.244p as=3.366p pd=14.56u ps=21.84u
* estimated wire load
c_nu1_wire nu1 vss 3f
* Gate capacitor, source and drain driven to vss (on) or vdd (off). 1.5 um long because the kit
* draws a 2 nm length error for each device, 0.13 % of this one; its channel still follows the ramp.
* Every width in the chain was trimmed so that each bit's step is binary at tt.
xm_nu1_cap10 nu1_x10 nu1 nu1_x10 vss sg13_lv_nmos w=25.96u l=1.5u ng=7 ad=5.044p as=5.044p pd=32.39u ps=32.39u
* bit driver, NMOS 0.9 times the capacitor's width and PMOS half that, its RC far below the ramp
xm_nu1_drv10n nu1_x10 s10 vss vss sg13_lv_nmos w=23.37u l=0.13u ng=6 ad=3.972p as=5.296p pd=25.41u ps=33.88u
xm_nu1_drv10p nu1_x10 s10 vdd vdd sg13_lv_pmos w=11.68u l=0.13u ng=3 ad=2.648p as=2.648p pd=16.94u ps=16.94u
* Follower: its trip point is where the ramp is read, so it is 0.36 um long and wide to match well,
* and wide so that it lags the ramp little.
xm_nu1_fn nu1_f nu1 vss vss sg13_lv_nmos w=9u l=0.36u ng=3 ad=2.04p as=2.04p pd=13.36u ps=13.36u
xm_nu1_fp nu1_f nu1 vdd vdd sg13_lv_pmos w=18u l=0.36u ng=5 ad=3.672p as=3.672p pd=23.64u ps=23.64u

* stage U2: c10, second half (512 LSB)
xm_nu2_p nu2 nu1_f vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xr_nu2 nu2 nu2_m vss rppd w=16u l=32.66u
xm_nu2_n nu2_m nu1_f vss vss sg13_lv_nmos w=13.2u l=0.13u ng=4 ad=2.244p as=3.366p pd=14.56u ps=21.84u
c_nu2_wire nu2 vss 3f
xm_nu2_cap10 nu2_x10 nu2 nu2_x10 vss sg13_lv_nmos w=25.96u l=1.5u ng=7 ad=5.044p as=5.044p pd=32.39u ps=32.39u
xm_nu2_drv10n nu2_x10 s10 vss vss sg13_lv_nmos w=23.37u l=0.13u ng=6 ad=3.972p as=5.296p pd=25.41u ps=33.88u
xm_nu2_drv10p nu2_x10 s10 vdd vdd sg13_lv_pmos w=11.68u l=0.13u ng=3 ad=2.648p as=2.648p pd=16.94u ps=16.94u
xm_nu2_fn nu2_f nu2 vss vss sg13_lv_nmos w=9u l=0.36u ng=3 ad=2.04p as=2.04p pd=13.36u ps=13.36u
xm_nu2_fp nu2_f nu2 vdd vdd sg13_lv_pmos w=18u l=0.36u ng=5 ad=3.672p as=3.672p pd=23.64u ps=23.64u

* stage U3: c9 (512 LSB)
xm_nu3_p nu3 nu2_f vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xr_nu3 nu3 nu3_m vss rppd w=16u l=32.66u
xm_nu3_n nu3_m nu2_f vss vss sg13_lv_nmos w=13.2u l=0.13u ng=4 ad=2.244p as=3.366p pd=14.56u ps=21.84u
c_nu3_wire nu3 vss 3f
xm_nu3_cap9 nu3_x9 nu3 nu3_x9 vss sg13_lv_nmos w=25.95u l=1.5u ng=7 ad=5.042p as=5.042p pd=32.38u ps=32.38u
xm_nu3_drv9n nu3_x9 s9 vss vss sg13_lv_nmos w=23.35u l=0.13u ng=6 ad=3.97p as=5.294p pd=25.39u ps=33.86u
xm_nu3_drv9p nu3_x9 s9 vdd vdd sg13_lv_pmos w=11.68u l=0.13u ng=3 ad=2.647p as=2.647p pd=16.93u ps=16.93u
xm_nu3_fn nu3_f nu3 vss vss sg13_lv_nmos w=9u l=0.36u ng=3 ad=2.04p as=2.04p pd=13.36u ps=13.36u
xm_nu3_fp nu3_f nu3 vdd vdd sg13_lv_pmos w=18u l=0.36u ng=5 ad=3.672p as=3.672p pd=23.64u ps=23.64u

* stage V: c8 (256 LSB)
xm_nv_p nv nu3_f vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xr_nv nv nv_m vss rppd w=16u l=32.66u
xm_nv_n nv_m nu3_f vss vss sg13_lv_nmos w=13.2u l=0.13u ng=4 ad=2.244p as=3.366p pd=14.56u ps=21.84u
c_nv_wire nv vss 3f
xm_nv_cap8 nv_x8 nv nv_x8 vss sg13_lv_nmos w=12.68u l=1.5u ng=4 ad=2.155p as=3.233p pd=14.04u ps=21.06u
xm_nv_drv8n nv_x8 s8 vss vss sg13_lv_nmos w=11.41u l=0.13u ng=3 ad=2.587p as=2.587p pd=16.58u ps=16.58u
xm_nv_drv8p nv_x8 s8 vdd vdd sg13_lv_pmos w=5.706u l=0.13u ng=2 ad=0.97p as=1.94p pd=6.386u ps=12.77u
* Held off (source and drain at vdd), so that with its switched capacitor the node carries 512 LSB
* of gate like a U stage does, which keeps this stage's step tracking the U stages over temperature
* and supply. D1, D2 and L carry the same.
xm_nv_off vdd nv vdd vss sg13_lv_nmos w=12.8u l=1.5u ng=4 ad=2.176p as=3.264p pd=14.16u ps=21.24u
xm_nv_fn nv_f nv vss vss sg13_lv_nmos w=9u l=0.36u ng=3 ad=2.04p as=2.04p pd=13.36u ps=13.36u
xm_nv_fp nv_f nv vdd vdd sg13_lv_pmos w=18u l=0.36u ng=5 ad=3.672p as=3.672p pd=23.64u ps=23.64u

* stage D1: c7 (128 LSB)
xm_nd1_p nd1 nv_f vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xr_nd1 nd1 nd1_m vss rppd w=16u l=32.66u
xm_nd1_n nd1_m nv_f vss vss sg13_lv_nmos w=13.2u l=0.13u ng=4 ad=2.244p as=3.366p pd=14.56u ps=21.84u
c_nd1_wire nd1 vss 3f
xm_nd1_cap7 nd1_x7 nd1 nd1_x7 vss sg13_lv_nmos w=6.216u l=1.5u ng=2 ad=1.057p as=2.114p pd=6.896u ps=13.79u
xm_nd1_drv7n nd1_x7 s7 vss vss sg13_lv_nmos w=5.595u l=0.13u ng=2 ad=0.9511p as=1.902p pd=6.275u ps=12.55u
xm_nd1_drv7p nd1_x7 s7 vdd vdd sg13_lv_pmos w=2.797u l=0.13u ng=1 ad=0.9511p as=0.9511p pd=6.275u ps=6.275u
xm_nd1_off vdd nd1 vdd vss sg13_lv_nmos w=19.2u l=1.5u ng=5 ad=3.917p as=3.917p pd=25.08u ps=25.08u
xm_nd1_fn nd1_f nd1 vss vss sg13_lv_nmos w=9u l=0.36u ng=3 ad=2.04p as=2.04p pd=13.36u ps=13.36u
xm_nd1_fp nd1_f nd1 vdd vdd sg13_lv_pmos w=18u l=0.36u ng=5 ad=3.672p as=3.672p pd=23.64u ps=23.64u

* stage D2: c6 (64 LSB)
xm_nd2_p nd2 nd1_f vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xr_nd2 nd2 nd2_m vss rppd w=16u l=32.66u
xm_nd2_n nd2_m nd1_f vss vss sg13_lv_nmos w=13.2u l=0.13u ng=4 ad=2.244p as=3.366p pd=14.56u ps=21.84u
c_nd2_wire nd2 vss 3f
xm_nd2_cap6 nd2_x6 nd2 nd2_x6 vss sg13_lv_nmos w=3.073u l=1.5u ng=1 ad=1.045p as=1.045p pd=6.825u ps=6.825u
xm_nd2_drv6n nd2_x6 s6 vss vss sg13_lv_nmos w=2.765u l=0.13u ng=1 ad=0.9403p as=0.9403p pd=6.211u ps=6.211u
xm_nd2_drv6p nd2_x6 s6 vdd vdd sg13_lv_pmos w=1.383u l=0.13u ng=1 ad=0.4701p as=0.4701p pd=3.445u ps=3.445u
xm_nd2_off vdd nd2 vdd vss sg13_lv_nmos w=22.4u l=1.5u ng=6 ad=3.808p as=5.077p pd=24.44u ps=32.59u
xm_nd2_fn nd2_f nd2 vss vss sg13_lv_nmos w=9u l=0.36u ng=3 ad=2.04p as=2.04p pd=13.36u ps=13.36u
xm_nd2_fp nd2_f nd2 vdd vdd sg13_lv_pmos w=18u l=0.36u ng=5 ad=3.672p as=3.672p pd=23.64u ps=23.64u

* stage L: c0 to c5 (1 to 32 LSB). c5 sits here rather than beside c6, since two large bits on
* one node did not add: their steps bend together.
xm_nl_p nl nd2_f vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xr_nl nl nl_m vss rppd w=16u l=32.66u
xm_nl_n nl_m nd2_f vss vss sg13_lv_nmos w=13.2u l=0.13u ng=4 ad=2.244p as=3.366p pd=14.56u ps=21.84u
c_nl_wire nl vss 3f
* c0 and c1 are drawn at the minimum width and shortened instead to keep their area
xm_nl_cap0 nl_x0 nl nl_x0 vss sg13_lv_nmos w=0.15u l=0.5075u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_nl_drv0n nl_x0 s0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_nl_drv0p nl_x0 s0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_nl_cap1 nl_x1 nl nl_x1 vss sg13_lv_nmos w=0.15u l=0.9651u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_nl_drv1n nl_x1 s1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_nl_drv1p nl_x1 s1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_nl_cap2 nl_x2 nl nl_x2 vss sg13_lv_nmos w=0.1884u l=1.5u ng=1 ad=0.06404p as=0.06404p pd=1.057u ps=1.057u
xm_nl_drv2n nl_x2 s2 vss vss sg13_lv_nmos w=0.1695u l=0.13u ng=1 ad=0.05764p as=0.05764p pd=1.019u ps=1.019u
xm_nl_drv2p nl_x2 s2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_nl_cap3 nl_x3 nl nl_x3 vss sg13_lv_nmos w=0.3771u l=1.5u ng=1 ad=0.1282p as=0.1282p pd=1.434u ps=1.434u
xm_nl_drv3n nl_x3 s3 vss vss sg13_lv_nmos w=0.3393u l=0.13u ng=1 ad=0.1154p as=0.1154p pd=1.359u ps=1.359u
xm_nl_drv3p nl_x3 s3 vdd vdd sg13_lv_pmos w=0.1697u l=0.13u ng=1 ad=0.05769p as=0.05769p pd=1.019u ps=1.019u
xm_nl_cap4 nl_x4 nl nl_x4 vss sg13_lv_nmos w=0.7717u l=1.5u ng=1 ad=0.2624p as=0.2624p pd=2.223u ps=2.223u
xm_nl_drv4n nl_x4 s4 vss vss sg13_lv_nmos w=0.6945u l=0.13u ng=1 ad=0.2361p as=0.2361p pd=2.069u ps=2.069u
xm_nl_drv4p nl_x4 s4 vdd vdd sg13_lv_pmos w=0.3473u l=0.13u ng=1 ad=0.1181p as=0.1181p pd=1.375u ps=1.375u
xm_nl_cap5 nl_x5 nl nl_x5 vss sg13_lv_nmos w=1.579u l=1.5u ng=1 ad=0.5368p as=0.5368p pd=3.838u ps=3.838u
xm_nl_drv5n nl_x5 s5 vss vss sg13_lv_nmos w=1.421u l=0.13u ng=1 ad=0.4831p as=0.4831p pd=3.522u ps=3.522u
xm_nl_drv5p nl_x5 s5 vdd vdd sg13_lv_pmos w=0.7105u l=0.13u ng=1 ad=0.2416p as=0.2416p pd=2.101u ps=2.101u
xm_nl_off vdd nl vdd vss sg13_lv_nmos w=22.28u l=1.5u ng=6 ad=3.788p as=5.05p pd=24.32u ps=32.43u

* Output stage. The node's R C ramp is fast at the top and slow at the foot, and a CKD taken
* straight from a follower on it moved the BBPD's flip point against FB from where the loop's lock
* point was set (6 ps earlier at tt, 10 ps at slow). So the follower (4.5/9 um, the load with which
* stage L was trimmed) feeds two inverters, and the last one, 3/6 um at 0.26 um behind a 2/4 um
* inverter, gives CKD the edge with which the BBPD's threshold was set, within about 1 ps at every
* corner.
xm_nl_fn nl_o nl vss vss sg13_lv_nmos w=4.5u l=0.26u ng=2 ad=0.765p as=1.53p pd=5.18u ps=10.36u
xm_nl_fp nl_o nl vdd vdd sg13_lv_pmos w=9u l=0.26u ng=3 ad=2.04p as=2.04p pd=13.36u ps=13.36u
* middle inverter, small so that the follower's ramp sees little load
xm_ob_n nl_b nl_o vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_ob_p nl_b nl_o vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
* CKD driver, 3/6 um at 0.26 um
xm_out_n out nl_b vss vss sg13_lv_nmos w=3u l=0.26u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm_out_p out nl_b vdd vdd sg13_lv_pmos w=6u l=0.26u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
* dummy gate on out, the load with which the CKD driver and its edge were set
xm_dummy_n dummy out vss vss sg13_lv_nmos w=4.4u l=0.26u ng=2 ad=0.748p as=1.496p pd=5.08u ps=10.16u
xm_dummy_p dummy out vdd vdd sg13_lv_pmos w=8.8u l=0.26u ng=3 ad=1.995p as=1.995p pd=13.09u ps=13.09u

* register clock from out
xm_ckb_n ckb out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_ckb_p ckb out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_ck_n ck ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_ck_p ck ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* Code register: master TG (open while ck is low), inverter, slave TG, then a static buffer into
* the bit drivers. Only minimum devices switch when a code arrives, which can happen while an edge
* is in flight (CKL at 60 % of the period at slow). The buffers of c8, c9 and c10 are 3, 6 and 12
* times wider because their drivers load them with up to 130 fF and must settle soon after CKD rises.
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
xm_buf8_n s8 sb8 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
xm_buf8_p s8 sb8 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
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
xm_buf9_n s9 sb9 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
xm_buf9_p s9 sb9 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u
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
xm_buf10_n s10 sb10 vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u
xm_buf10_p s10 sb10 vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=2 ad=1.224p as=2.448p pd=7.88u ps=15.76u
xm_keep_m10_n m10 mb10 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_m10_p m10 mb10 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s10_n sb10 s10 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xm_keep_s10_p sb10 s10 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends
