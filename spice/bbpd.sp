* Bang-bang phase detector: StrongARM sense amplifier clocked by CKD, SR latch on its outputs
.subckt bbpd ckd fb early vdd vss

* tail and input pair
* The tail width sets when the amplifier samples and so the offset. 0.48 um puts the
* threshold within 2.5 ps of zero skew at tt, slow and fast; 0.45 and 0.5 um move it by 2 to 4 ps.
xm_tail tail ckd vss vss sg13_lv_nmos w=0.48u l=0.13u ng=1 ad=0.16p as=0.16p pd=1.64u ps=1.64u ; sets the sampling instant, see above
xm_in_fb x_fb fb_d tail vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; Vt sigma 11 mV (kit 3.9 mV um), about 0.4 ps on the input edge
xm_in_ref x_ref fb_n tail vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches xm_in_fb

* regeneration pair
xm_n_fb early_n late_n x_fb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; gm against about 6 fF a side
xm_n_ref late_n early_n x_ref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches xm_n_fb
xm_p_fb early_n late_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; only restores the high side, kept small for load
xm_p_ref late_n early_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; matches xm_p_fb

* The inputs swap soon after every decision, because FB keeps rising. This always-on device
* keeps a path to ground under the low output after its own input has turned off.
xm_short x_fb vdd x_ref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u ; minimum, so it does not mask the input pair

* precharge
xm_pre_out_fb early_n ckd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u ; has the whole low half of CKD
xm_pre_out_ref late_n ckd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u ; matches xm_pre_out_fb
xm_pre_x_fb x_fb ckd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clears the inner node fully each cycle
xm_pre_x_ref x_ref ckd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; matches xm_pre_x_fb
* A floating tail charged through the pair to a level set by the CKD low time, which moved
* the threshold by 1.5 ps between 2 and 8 ns cycles. We precharge it to vdd instead.
xm_pre_tail tail ckd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reaches vdd well inside the low half

* FB delay and complement
* Two stages of delay make up for the amplifier's own sampling delay. The complement is taken
* after the true input, so both input devices are on while FB changes and neither side floats.
xm_delay_n fb_slow fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; fast first stage, one small gate on the FB pin
xm_delay_p fb_slow fb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; equal rise and fall
xm_true_n fb_d fb_slow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives one input gate and one inverter
xm_true_p fb_d fb_slow vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.26p as=0.26p pd=2.18u ps=2.18u ; equal rise and fall
xm_comp_n fb_n fb_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives one input gate
xm_comp_p fb_n fb_d vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.26p as=0.26p pd=2.18u ps=2.18u ; equal rise and fall

* Buffer both outputs before the latch. The latch's input load depends on its state, and
* loading the sense nodes with it directly gave about 4 ps of hysteresis.
xm_buf_set_n set early_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u ; minimum load on the sense node
xm_buf_set_p set early_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.58u ps=1.58u ; equal rise and fall
xm_buf_reset_n reset late_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u ; matches xm_buf_set_n
xm_buf_reset_p reset late_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.58u ps=1.58u ; matches xm_buf_set_p

* NOR latch, holds the sign while CKD is low and both inputs sit low
xm_na_early early reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives the logic input and route
xm_nb_early early sign_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xm_na_early
xm_pa_early early_mid reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.34p as=0.68p pd=2.34u ps=4.68u ; two in series, twice the NMOS
xm_pb_early early sign_n early_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.34p pd=4.68u ps=2.34u ; as xm_pa_early
xm_na_late sign_n set vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirrors the early side
xm_nb_late sign_n early vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; mirrors the early side
xm_pa_late late_mid set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.34p as=0.68p pd=2.34u ps=4.68u ; mirrors the early side
xm_pb_late sign_n early late_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.34p pd=4.68u ps=2.34u ; mirrors the early side

* estimated wire loads
c_wire_tail tail vss 1f
c_wire_x_fb x_fb vss 0.5f
c_wire_x_ref x_ref vss 0.5f
c_wire_early_n early_n vss 1f
c_wire_late_n late_n vss 1f
c_wire_set set vss 0.5f
c_wire_reset reset vss 0.5f
c_wire_sign_n sign_n vss 1f
c_wire_fb_slow fb_slow vss 0.5f
c_wire_fb_d fb_d vss 0.5f
c_wire_fb_n fb_n vss 1f
c_wire_early early vss 3f
.ends bbpd
