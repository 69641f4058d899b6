DTC bench: code sweep, then a new code every cycle launched at the CKL instant

vdd vdd 0 {vdd}
vss vss 0 0

* 125 MHz sine reference, squared by kit drivers
vref ref_src 0 sin({vdd/2} {vdd/2} 125meg 0 0 -90)
xref_drv ref_n ref_src vdd vss sg13g2_inv_1
xref_drv2 ref ref_n vdd vss sg13g2_inv_2
xrefbuf ref dtc_in vdd vss refbuf

* DTC loaded by the BBPD clock input (about 5 fF) and 5 fF of wire
xdtc dtc_in ckd c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdd vss dtc
xbbpd_in bbpd_n ckd vdd vss sg13g2_inv_1
c_ckd_wire ckd vss 5f

* Code words, LSB first. Each word appears 3 ns after a reference edge: first a warm-up
* at full scale, then the sweep with every word held for two cycles, then a new word every
* cycle (8 cycles with CKL at 60 % of the period, then 8 at 40 %).
vdata0 data0 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 29n 0 29.05n {vdd} 61n {vdd} 61.05n 0 77n 0 77.05n {vdd} 93n {vdd} 93.05n 0 109n 0 109.05n {vdd} 125n {vdd} 125.05n 0 141n 0 141.05n {vdd} 157n {vdd} 157.05n 0 173n 0 173.05n {vdd} 189n {vdd} 189.05n 0 205n 0 205.05n {vdd} 221n {vdd} 221.05n 0 253n 0 253.05n {vdd} 277n {vdd} 277.05n 0 293n 0 293.05n {vdd} 301n {vdd} 301.05n 0 309n 0 309.05n {vdd} 325n {vdd} 325.05n 0 333n 0 333.05n {vdd} 341n {vdd} 341.05n 0 357n 0 357.05n {vdd} 365n {vdd} 365.05n 0 373n 0 373.05n {vdd} 389n {vdd} 389.05n 0)
vdata1 data1 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 45n 0 45.05n {vdd} 61n {vdd} 61.05n 0 77n 0 77.05n {vdd} 93n {vdd} 93.05n 0 109n 0 109.05n {vdd} 125n {vdd} 125.05n 0 141n 0 141.05n {vdd} 157n {vdd} 157.05n 0 173n 0 173.05n {vdd} 189n {vdd} 189.05n 0 205n 0 205.05n {vdd} 221n {vdd} 221.05n 0 253n 0 253.05n {vdd} 277n {vdd} 277.05n 0 309n 0 309.05n {vdd} 325n {vdd} 325.05n 0 333n 0 333.05n {vdd} 341n {vdd} 341.05n 0 373n 0 373.05n {vdd} 389n {vdd} 389.05n 0)
vdata2 data2 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 45n 0 45.05n {vdd} 61n {vdd} 61.05n 0 77n 0 77.05n {vdd} 93n {vdd} 93.05n 0 109n 0 109.05n {vdd} 125n {vdd} 125.05n 0 141n 0 141.05n {vdd} 157n {vdd} 157.05n 0 173n 0 173.05n {vdd} 189n {vdd} 189.05n 0 205n 0 205.05n {vdd} 221n {vdd} 221.05n 0 253n 0 253.05n {vdd} 277n {vdd} 277.05n 0 309n 0 309.05n {vdd} 325n {vdd} 325.05n 0 333n 0 333.05n {vdd} 341n {vdd} 341.05n 0 373n 0 373.05n {vdd} 389n {vdd} 389.05n 0)
vdata3 data3 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 45n 0 45.05n {vdd} 61n {vdd} 61.05n 0 77n 0 77.05n {vdd} 93n {vdd} 93.05n 0 109n 0 109.05n {vdd} 125n {vdd} 125.05n 0 141n 0 141.05n {vdd} 157n {vdd} 157.05n 0 173n 0 173.05n {vdd} 189n {vdd} 189.05n 0 205n 0 205.05n {vdd} 221n {vdd} 221.05n 0 253n 0 253.05n {vdd} 277n {vdd} 277.05n 0 309n 0 309.05n {vdd} 325n {vdd} 325.05n 0 333n 0 333.05n {vdd} 341n {vdd} 341.05n 0 373n 0 373.05n {vdd} 389n {vdd} 389.05n 0)
vdata4 data4 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 45n 0 45.05n {vdd} 61n {vdd} 61.05n 0 77n 0 77.05n {vdd} 93n {vdd} 93.05n 0 109n 0 109.05n {vdd} 125n {vdd} 125.05n 0 141n 0 141.05n {vdd} 157n {vdd} 157.05n 0 173n 0 173.05n {vdd} 189n {vdd} 189.05n 0 205n 0 205.05n {vdd} 221n {vdd} 221.05n 0 253n 0 253.05n {vdd} 277n {vdd} 277.05n 0 309n 0 309.05n {vdd} 325n {vdd} 325.05n 0 333n 0 333.05n {vdd} 341n {vdd} 341.05n 0 373n 0 373.05n {vdd} 389n {vdd} 389.05n 0)
vdata5 data5 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 61n 0 61.05n {vdd} 93n {vdd} 93.05n 0 109n 0 109.05n {vdd} 125n {vdd} 125.05n 0 141n 0 141.05n {vdd} 157n {vdd} 157.05n 0 173n 0 173.05n {vdd} 189n {vdd} 189.05n 0 205n 0 205.05n {vdd} 221n {vdd} 221.05n 0 253n 0 253.05n {vdd} 277n {vdd} 277.05n 0 317n 0 317.05n {vdd} 325n {vdd} 325.05n 0 333n 0 333.05n {vdd} 341n {vdd} 341.05n 0 381n 0 381.05n {vdd} 389n {vdd} 389.05n 0)
vdata6 data6 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 93n 0 93.05n {vdd} 125n {vdd} 125.05n 0 141n 0 141.05n {vdd} 157n {vdd} 157.05n 0 173n 0 173.05n {vdd} 189n {vdd} 189.05n 0 205n 0 205.05n {vdd} 221n {vdd} 221.05n 0 253n 0 253.05n {vdd} 277n {vdd} 277.05n 0 317n 0 317.05n {vdd} 325n {vdd} 325.05n 0 333n 0 333.05n {vdd} 341n {vdd} 341.05n 0 381n 0 381.05n {vdd} 389n {vdd} 389.05n 0)
vdata7 data7 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 125n 0 125.05n {vdd} 157n {vdd} 157.05n 0 173n 0 173.05n {vdd} 189n {vdd} 189.05n 0 205n 0 205.05n {vdd} 221n {vdd} 221.05n 0 253n 0 253.05n {vdd} 277n {vdd} 277.05n 0 317n 0 317.05n {vdd} 325n {vdd} 325.05n 0 333n 0 333.05n {vdd} 341n {vdd} 341.05n 0 381n 0 381.05n {vdd} 389n {vdd} 389.05n 0)
vdata8 data8 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 157n 0 157.05n {vdd} 189n {vdd} 189.05n 0 205n 0 205.05n {vdd} 221n {vdd} 221.05n 0 253n 0 253.05n {vdd} 277n {vdd} 277.05n 0 317n 0 317.05n {vdd} 325n {vdd} 325.05n 0 333n 0 333.05n {vdd} 341n {vdd} 341.05n 0 381n 0 381.05n {vdd} 389n {vdd} 389.05n 0)
vdata9 data9 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 189n 0 189.05n {vdd} 221n {vdd} 221.05n 0 237n 0 237.05n {vdd} 277n {vdd} 277.05n 0 285n 0 285.05n {vdd} 293n {vdd} 293.05n 0 317n 0 317.05n {vdd} 325n {vdd} 325.05n 0 333n 0 333.05n {vdd} 341n {vdd} 341.05n 0 349n 0 349.05n {vdd} 357n {vdd} 357.05n 0 381n 0 381.05n {vdd} 389n {vdd} 389.05n 0)
vdata10 data10 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 221n 0 221.05n {vdd} 277n {vdd} 277.05n 0 285n 0 285.05n {vdd} 293n {vdd} 293.05n 0 301n 0 301.05n {vdd} 309n {vdd} 309.05n 0 317n 0 317.05n {vdd} 325n {vdd} 325.05n 0 333n 0 333.05n {vdd} 341n {vdd} 341.05n 0 349n 0 349.05n {vdd} 357n {vdd} 357.05n 0 365n 0 365.05n {vdd} 373n {vdd} 373.05n 0 381n 0 381.05n {vdd} 389n {vdd} 389.05n 0)

* CKL stands in for the re-timer output: CKD delayed by 4.8 ns, then by 3.2 ns once the select
* rises. The select rises 2.5 ns after a word change, so a CKL edge that it adds can only launch
* that word early.
vsel sel 0 pwl(0 0 335.5n 0 335.55n {vdd})
.model to_digital adc_bridge(in_low={vdd/2 - 0.05} in_high={vdd/2 + 0.05} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.model delay_40 d_buffer(rise_delay=3.2n fall_delay=3.2n)
.model delay_60 d_buffer(rise_delay=4.8n fall_delay=4.8n)
.model gate_and d_and(rise_delay=1p fall_delay=1p)
.model gate_or d_or(rise_delay=1p fall_delay=1p)
.model gate_inv d_inverter(rise_delay=1p fall_delay=1p)
.model launch_flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0)
a_sense [ckd sel data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10] [ckd_d sel_d d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10] to_digital
a_ckl40 ckd_d ckl40 delay_40
a_ckl60 ckd_d ckl60 delay_60
a_sel_n sel_d sel_n gate_inv
a_pick40 [ckl40 sel_d] pick40 gate_and
a_pick60 [ckl60 sel_n] pick60 gate_and
a_ckl [pick40 pick60] ckl gate_or

* launch register and kit drivers into the code pins
a_launch0 d0 ckl null null q0 qn0 launch_flop
a_launch1 d1 ckl null null q1 qn1 launch_flop
a_launch2 d2 ckl null null q2 qn2 launch_flop
a_launch3 d3 ckl null null q3 qn3 launch_flop
a_launch4 d4 ckl null null q4 qn4 launch_flop
a_launch5 d5 ckl null null q5 qn5 launch_flop
a_launch6 d6 ckl null null q6 qn6 launch_flop
a_launch7 d7 ckl null null q7 qn7 launch_flop
a_launch8 d8 ckl null null q8 qn8 launch_flop
a_launch9 d9 ckl null null q9 qn9 launch_flop
a_launch10 d10 ckl null null q10 qn10 launch_flop
a_drive [qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10] [qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10] to_analog
xcode0 c0 qa0 vdd vss sg13g2_inv_1
xcode1 c1 qa1 vdd vss sg13g2_inv_1
xcode2 c2 qa2 vdd vss sg13g2_inv_1
xcode3 c3 qa3 vdd vss sg13g2_inv_1
xcode4 c4 qa4 vdd vss sg13g2_inv_1
xcode5 c5 qa5 vdd vss sg13g2_inv_1
xcode6 c6 qa6 vdd vss sg13g2_inv_1
xcode7 c7 qa7 vdd vss sg13g2_inv_1
xcode8 c8 qa8 vdd vss sg13g2_inv_1
xcode9 c9 qa9 vdd vss sg13g2_inv_1
xcode10 c10 qa10 vdd vss sg13g2_inv_1

* Newton tolerance 1e-4: at the default 1e-3 about 1 mV stays on the slow DTC nodes, and the edge
* moved by up to 0.6 ps at slow whenever other nets switched during its flight.
.option method=trap reltol=1e-4
.control
tran 1p 422n 0 20p
wrdata dtc_edges.txt v(dtc_in) v(ckd)
wrdata dtc_pins.txt v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10)
.endc
.end
