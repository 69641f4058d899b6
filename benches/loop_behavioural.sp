hemclock loop closed on behavioural blocks, logic in d_cosim

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.param vdd=1.2

* Behavioural DCO around 3.2 GHz
.param f_center=3.2e9 band_step=0.0055 fine_lsb=55e3 prop_unit=12e3 f_offset=0

* Logic presets and bench settings, passed to Icarus as plusargs. Fine code 1025 starts the DCO one LSB
* (17 ppm) fast, about what the transistor bench's pilot correction leaves, so that the loop holds from
* its first changed decision on.
.model logic d_cosim simulation="ivlng" delay=1e-12
+ sim_args=["build/logic/loop_behavioural.vvp" "+n_frac=25.6" "+band=16" "+fine=1025"
+ "+dtc_gain=390.625" "+dtc_offset=391" "+start_trim=0" "+kp=4" "+gear=6" "+gear_stop=6"
+ "+acq_step=400" "+restart_cycles=4" "+hold=0" "+open_cycles=0" "+first_rise=25"]

.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* One control bit: bridge into a kit buffer, whose output is the control pin
.subckt code_driver d pin vdd vss
adrive [d] [a] to_analog
xbuf pin a vdd vss sg13g2_buf_1
* estimated wire load
cwire pin vss 5f
.ends

vdd vdd 0 {vdd}

* Reference: ideal 125 MHz clock, because adc_bridge would add a time step of jitter
vref_ctl ref_ctl 0 0
aref ref_ctl ckref refosc
.model refosc d_osc cntl_array=[0 1] freq_array=[125e6 125e6] duty_cycle=0.25 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12

* Logic reset
vrst rst_a 0 pwl(0 0 2n 0 2.05n {vdd})
arst [rst_a] [rst_n] to_digital

* Logic with behavioural divider
alogic [ckref ckv early rst_n p3_pin p2_pin p1_pin p0_pin]
+ [fb p3 p2 p1 p0 g1 g0 restart
+ dtc10 dtc9 dtc8 dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0
+ f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ q4 q3 q2 q1 q0 b4 b3 b2 b1 b0] logic

* Behavioural BBPD: early when FB is already high at CKD rising
abbpd fb ckd null null early null bbpd
.model bbpd d_dff clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 rise_delay=1e-12 fall_delay=1e-12

* Divider controls
xp0 p0 p0_a vdd 0 code_driver
xp1 p1 p1_a vdd 0 code_driver
xp2 p2 p2_a vdd 0 code_driver
xp3 p3 p3_a vdd 0 code_driver
xg0 g0 g0_a vdd 0 code_driver
xg1 g1 g1_a vdd 0 code_driver
xrestart restart restart_a vdd 0 code_driver
ap_sense [p3_a p2_a p1_a p0_a] [p3_pin p2_pin p1_pin p0_pin] to_digital

* DTC code
xd0 dtc0 d0_a vdd 0 code_driver
xd1 dtc1 d1_a vdd 0 code_driver
xd2 dtc2 d2_a vdd 0 code_driver
xd3 dtc3 d3_a vdd 0 code_driver
xd4 dtc4 d4_a vdd 0 code_driver
xd5 dtc5 d5_a vdd 0 code_driver
xd6 dtc6 d6_a vdd 0 code_driver
xd7 dtc7 d7_a vdd 0 code_driver
xd8 dtc8 d8_a vdd 0 code_driver
xd9 dtc9 d9_a vdd 0 code_driver
xd10 dtc10 d10_a vdd 0 code_driver
adtc_sense [d10_a d9_a d8_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a]
+ [dtc10_pin dtc9_pin dtc8_pin dtc7_pin dtc6_pin dtc5_pin dtc4_pin dtc3_pin dtc2_pin dtc1_pin dtc0_pin] to_digital

* Behavioural DTC: binary stages of XSPICE gates, so every edge time is exact.
* The fixed delay and a dtc_offset code of one DCO period (391) put FB about 11 ps (13 gear-6
* steps) after CKD from the third FB edge on, where the divider and the DTC start to agree.
.param dtc_lsb=0.8p dtc_fixed=495.8p
.model gate_and d_and rise_delay=1e-12 fall_delay=1e-12
.model gate_or d_or rise_delay=1e-12 fall_delay=1e-12
.subckt dtc_stage in out select select_n delay=1p
adelay in late stage_delay
.model stage_delay d_buffer rise_delay={delay} fall_delay={delay}
alate [late select] pick_late gate_and
aearly [in select_n] pick_early gate_and
aout [pick_late pick_early] out gate_or
.ends
aoffset ckref x0 offset_delay
.model offset_delay d_buffer rise_delay={dtc_fixed} fall_delay={dtc_fixed}
xstage0 x0 x1 s0 sn0 dtc_stage delay={1*dtc_lsb}
xstage1 x1 x2 s1 sn1 dtc_stage delay={2*dtc_lsb}
xstage2 x2 x3 s2 sn2 dtc_stage delay={4*dtc_lsb}
xstage3 x3 x4 s3 sn3 dtc_stage delay={8*dtc_lsb}
xstage4 x4 x5 s4 sn4 dtc_stage delay={16*dtc_lsb}
xstage5 x5 x6 s5 sn5 dtc_stage delay={32*dtc_lsb}
xstage6 x6 x7 s6 sn6 dtc_stage delay={64*dtc_lsb}
xstage7 x7 x8 s7 sn7 dtc_stage delay={128*dtc_lsb}
xstage8 x8 x9 s8 sn8 dtc_stage delay={256*dtc_lsb}
xstage9 x9 x10 s9 sn9 dtc_stage delay={512*dtc_lsb}
xstage10 x10 x11 s10 sn10 dtc_stage delay={1024*dtc_lsb}
aout_buffer x11 ckd stage_out
.model stage_out d_buffer rise_delay=1e-12 fall_delay=1e-12

* Code register on CKD rising, as in the DTC. The stage selects follow 1 ns after CKD
* falls, when every stage is low, so that a select never cuts an edge in flight.
.model code_reg d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model select_reg d_dff clk_delay=1e-9 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model clock_inverter d_inverter rise_delay=1e-12 fall_delay=1e-12
ackd_n ckd ckd_n clock_inverter
acode0 dtc0_pin ckd null null c0 null code_reg
acode1 dtc1_pin ckd null null c1 null code_reg
acode2 dtc2_pin ckd null null c2 null code_reg
acode3 dtc3_pin ckd null null c3 null code_reg
acode4 dtc4_pin ckd null null c4 null code_reg
acode5 dtc5_pin ckd null null c5 null code_reg
acode6 dtc6_pin ckd null null c6 null code_reg
acode7 dtc7_pin ckd null null c7 null code_reg
acode8 dtc8_pin ckd null null c8 null code_reg
acode9 dtc9_pin ckd null null c9 null code_reg
acode10 dtc10_pin ckd null null c10 null code_reg
aselect0 c0 ckd_n null null s0 sn0 select_reg
aselect1 c1 ckd_n null null s1 sn1 select_reg
aselect2 c2 ckd_n null null s2 sn2 select_reg
aselect3 c3 ckd_n null null s3 sn3 select_reg
aselect4 c4 ckd_n null null s4 sn4 select_reg
aselect5 c5 ckd_n null null s5 sn5 select_reg
aselect6 c6 ckd_n null null s6 sn6 select_reg
aselect7 c7 ckd_n null null s7 sn7 select_reg
aselect8 c8 ckd_n null null s8 sn8 select_reg
aselect9 c9 ckd_n null null s9 sn9 select_reg
aselect10 c10 ckd_n null null s10 sn10 select_reg

* DCO codes
xb0 b0 b0_a vdd 0 code_driver
xb1 b1 b1_a vdd 0 code_driver
xb2 b2 b2_a vdd 0 code_driver
xb3 b3 b3_a vdd 0 code_driver
xb4 b4 b4_a vdd 0 code_driver
xf0 f0 f0_a vdd 0 code_driver
xf1 f1 f1_a vdd 0 code_driver
xf2 f2 f2_a vdd 0 code_driver
xf3 f3 f3_a vdd 0 code_driver
xf4 f4 f4_a vdd 0 code_driver
xf5 f5 f5_a vdd 0 code_driver
xf6 f6 f6_a vdd 0 code_driver
xf7 f7 f7_a vdd 0 code_driver
xf8 f8 f8_a vdd 0 code_driver
xf9 f9 f9_a vdd 0 code_driver
xf10 f10 f10_a vdd 0 code_driver
xq0 q0 q0_a vdd 0 code_driver
xq1 q1 q1_a vdd 0 code_driver
xq2 q2 q2_a vdd 0 code_driver
xq3 q3 q3_a vdd 0 code_driver
xq4 q4 q4_a vdd 0 code_driver

* Behavioural DCO: the codes set a digital oscillator to 3 GHz + 1 GHz/V at fctl. The
* 3 GHz offset keeps d_osc from seeing zero frequency at the operating point.
bband band 0 v=(v(b0_a) + 2*v(b1_a) + 4*v(b2_a) + 8*v(b3_a) + 16*v(b4_a)) / {vdd}
bfine fine 0 v=(v(f0_a) + 2*v(f1_a) + 4*v(f2_a) + 8*v(f3_a) + 16*v(f4_a) + 32*v(f5_a)
+ + 64*v(f6_a) + 128*v(f7_a) + 256*v(f8_a) + 512*v(f9_a) + 1024*v(f10_a)) / {vdd}
bprop prop 0 v=(v(q0_a) + 2*v(q1_a) + 4*v(q2_a) + 8*v(q3_a) + 16*v(q4_a)) / {vdd}
bfctl fctl 0 v=({f_center} * (1 + {band_step} * (v(band) - 16)) + {fine_lsb} * (v(fine) - 1024)
+ + {prop_unit} * (v(prop) - 16) + {f_offset} - 3e9) * 1e-9
adco fctl ckv dco
.model dco d_osc cntl_array=[0 10] freq_array=[3e9 13e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12

.option method=trap
.control
set num_threads=1
set numdgt=15
set norefvalue
tran 10p 2.4u 0 50p
eprint fb ckd early p3 p2 p1 p0 > build/loop_behavioural/edges.txt
wrdata build/loop_behavioural/codes.txt v(f1_a) v(f2_a) v(q0_a)
echo "hemclock_done"
.endc
.end
