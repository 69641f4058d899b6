# hemclock datasheet

hemclock is a fractional-N bang-bang digital PLL for IHP SG13G2 at 1.2 V. It makes a 3.12 to 3.28 GHz clock for
the PHY of a wide stacked-memory interface from a 125 MHz reference, with a fractional word of 20 bits, so the
carrier can be set in steps of 119 Hz. The reference is delayed by a DTC by the accumulated phase error of a MASH
1-1, so the sense-amplifier BBPD sees only the small residual and its gain stays high. A PI digital filter steers
an LC DCO through a MIM coarse bank of 32 bands and MOS fine and proportional banks. A CML buffer drives the PHY,
and a four-stage DIV2/3 divider ends in a duty-cycle extension re-timer, which gives the BBPD a clean FB edge with
a pulse near half a period for every modulus. The logic brings the loop up by itself after reset. It searches
the band by counting, trims the DTC gain by a sign-sign LMS, and keeps the loop gain at its target by a
background gain control.

## Block diagram

```
            +--------+      +-----+ CKD  +------+ early +-------------------------------+
 CKREF ---->| refbuf |----->| DTC |----->| BBPD |------>| logic (SystemVerilog)         |
 125 MHz    +--------+      +-----+      +------+       |  PI filter, gears, gain       |
                               ^ dtc<10:0>   ^ FB       |  control, MASH 1-1, DTC path  |
                               +-------------|----------|  and LMS, band search, lock   |
                                             |          |  detector, sequencer, regs    |
                                             |          +-------------------------------+
                                +------------+---+          | band<4:0>   | fine<10:0>, prop<4:0>
                                | re-timer       |<-+       v             v
                                | 4 x DIV2/3 MMD |<-+--+-------------------------+   +-----+
                                +----------------+ CKV | DCO: NMOS/PMOS pair,    |-->| CML |--> PHY
                                  ^ P<3:0>, group,     | tail mirror, coil pi    |   +-----+
                                  | restart            | model, MIM coarse bank, |
                                  +--------------------| MOS fine banks          |
                                                       +-------------------------+
```

The logic runs the datapath on CKL, the falling edge of FB, which in lock comes about 4 ns after each comparison.
The registers, the sequencer and the band search run on CKREF.

## Pins

| pin | direction | level | meaning |
|---|---|---|---|
| vdd, vss | supply | 1.2 V ±5 % | one supply for every block |
| ckref | in | CMOS, rail to rail | 125 MHz reference |
| outp, outn | out | CML | PHY clock, about 600 mV differential peak-to-peak or more into 250 fF a side |
| rst_n | in | CMOS | asynchronous reset of the logic, active low |
| reg_write | in | CMOS, CKREF | writes reg_wdata to reg_address on a rising CKREF edge |
| reg_address[3:0] | in | CMOS, CKREF | register address, for writes and reads |
| reg_wdata[15:0] | in | CMOS, CKREF | write data |
| reg_rdata[15:0] | out | CMOS | the register at reg_address, combinational |
| locked | out | CMOS, CKREF | lock flag |
| cal_failed | out | CMOS, CKREF | the band search found no band for the word |

The coil is outside the drawn blocks. It connects between the DCO's tank nodes as a pi model of 1.5 nH with a Q of
10 at 3.2 GHz.

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| supply | 1.14 | 1.20 | 1.26 | V |
| junction temperature | -40 | 27 | 125 | °C |
| reference frequency | | 125 | | MHz |
| reference edges (10 to 90 %) | | 60 | | ps |
| frequency word N + alpha | 24.96 | | 26.24 | |
| output frequency | 3.12 | | 3.28 | GHz |
| PHY load, each side | | 250 | | fF |

The corners of the tables below are tt at 1.2 V and 27 °C, slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V,
-40 °C).

## Registers

The registers sit on a synchronous port on CKREF. Every register is 16 bits wide and reads back what was written, except where the table says otherwise. Bits not listed read 0, and writes to 0xC to 0xF are ignored. Writes to WORD_LOW and DTC_GAIN_LOW only stage their half. A write to any other writable register is an apply: the sequencer takes the whole register set at once, so a word or a gain is never used half-written.

| address | name | bits | field | reset | meaning |
|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | enable | 1 | 0 stops the sequencer with the divider held |
| | | 1 | hold | 0 | freezes the filter and the gears (open loop at the present codes) |
| | | 2 | band_search | 1 | 0 skips the band search and uses band_preset |
| | | 3 | lms | 1 | runs the DTC gain LMS; 0 uses the written DTC gain |
| | | 4 | gain_control | 1 | runs the gain control and its dither; 0 uses the written Kp |
| | | 5 | direct | 0 | skips the bias wait and band search: every apply restarts the divider at once with the presets |
| | | 6 | aid | 1 | runs the frequency aid in acquisition |
| | | 7 | sigma_delta | 1 | carries the integral's fraction onto the fine code; 0 truncates it |
| 0x1 | WORD_LOW | 15:0 | word[15:0] | 0x999A | staged, applied with WORD_HIGH |
| 0x2 | WORD_HIGH | 8:0 | word[24:16] | 0x0199 | writing it applies the whole 25-bit word N + alpha (5 integer, 20 fraction bits), reset 25.6 |
| 0x3 | PRESET | 10:0 | fine_preset | 1024 | fine code while the loop is open, and the integral's start |
| | | 15:11 | band_preset | 16 | band when band_search is 0 or direct is 1 |
| 0x4 | GAIN | 3:0 | kp | 4 | proportional units in tracking; the gain control starts from it |
| | | 6:4 | ki_shift | 6 | Ki = Kp x 223/1024 fine LSB / 2^ki_shift, which in frequency is Kp / 2^ki_shift times 0.218 x fine LSB / prop unit (1.39 at tt to 1.41 at slow, from the model bench's units in the sign-off run of commit 711630f) |
| 0x5 | DTC_GAIN_LOW | 15:0 | dtc_gain[15:0] | 0x86A0 | staged; reads the live LMS gain |
| 0x6 | DTC_GAIN_HIGH | 3:0 | dtc_gain[19:16] | 0x1 | writing it applies the gain (DTC LSB per DCO period, 8 fraction bits, reset 390.625) and restarts the LMS from it; reads the live LMS gain |
| 0x7 | DTC_OFFSET | 10:0 | dtc_offset | 633 | DTC LSB added to the scaled residual; the mean code is dtc_gain + dtc_offset |
| | | 14:12 | start_trim | 0 | signed trim of the first modulus after restart |
| 0x8 | GEARS | 3:0 | gear_start | 0 | first gear |
| | | 7:4 | gear_stop | 8 | last gear (8 is tracking) |
| | | 15:8 | restart_cycles | 4 | rising CKREF edges that restart is held for |
| 0x9 | ACQ_STEP | 10:0 | acq_step | 400 | gear 0 step in fine LSB |
| | | 15:12 | lms_gear | 5 | gear from which the LMS runs; the gears wait there until it has converged |
| 0xA | GAIN_TARGET | 9:0 | target | 368 | the gain control's target of Kp times the dither correlation, in 1/1024 |
| | | 12:10 | window_start | 2 | first correlation window, 512 << window_start signs (2048) |
| | | 15:13 | window_final | 5 | full correlation window, 512 << window_final signs (16384) |
| 0xB | LOCK | 7:0 | balance | 64 | largest early-minus-late difference in a 256-sign lock window |
| | | 11:8 | lock_windows | 1 | good windows in a row before the flag rises |
| 0xC | STATUS | 0 | locked | | the locked output |
| (read only) | | 1 | cal_failed | | the cal_failed output |
| | | 2 | fine_limit | | fine code within Kp of 0 or 2047 |
| | | 3 | lms_converged | | the LMS has left its fast step |
| | | 7:4 | state | | sequencer state (see Sequencer) |
| | | 12:8 | band | | the band output |
| 0xD | LOOP_STATUS | 10:0 | fine | | fine code, sampled every 16 CKL |
| (read only) | | 14:11 | kp | | Kp in use |

The DTC path and the LMS use the gain cut to 10 integer and 3 fraction bits, so the written value's five lowest bits are dropped (exact for every multiple of 1/8 LSB, the reset value included) and a gain above 1023.875 is held there. With the LMS on, DTC_GAIN_LOW and DTC_GAIN_HIGH read the live gain in the same format, with those five bits at 0.

The reset values bring the loop up at 25.6 (3.2 GHz) with no register write. A write to CONTROL must keep bit 7 set for the sigma-delta, and a write to ACQ_STEP sets lms_gear as well, so software that wants the reset behaviour writes 5 there.

## Lock sequence

After reset the logic brings the loop up without a register write. The sequencer waits 0.5 us for the bias, then
counts FB against CKREF to find the band (a 5-bit search over 64 reference cycles a step, then one to three refine
counts over 384 cycles). It restarts the divider on a reference edge, so the loop closes within half a nanosecond
of phase, and the acquisition gears halve the step from gear 0 to tracking. The DTC gain LMS runs from gear 5, and
the gears wait there until it has left its fast step. In tracking the gain control starts, the lock detector judges
windows of 256 signs, and the lock flag rises. The band is chosen once, by the band search or by a write that
refines. In lock the fine bank holds the DCO's drift over the whole temperature range at a steady supply. A move of
the supply across its range together with the temperature, or at tt of the supply alone near 3.28 GHz, takes the
DCO past an end of the fine range and fails: the loop slips, and until the exits from TRACK are built only a write
recovers it. Every applied write drops the flag and restarts the divider on a reference edge, and the loop
re-acquires from gear_start with the live fine code. A new word whose distance from the band's centre, the live
fine code's offset from 1024 plus the word's move in fine LSB, exceeds 256 LSB refines the band first.

The times below come from one cold start of the loop model at 25.6 (3.2 GHz), from reset at the lock point with
no frequency error, printed by `python3 -m model.lock_sequence` from the model_parameters.json of each corner's
model bench in the sign-off run of commit 14f628d (2026-12-24). They are in microseconds from the release of reset.

| step | tt | slow | fast |
|---|---|---|---|
| bias wait over, band search starts | 0.51 | 0.51 | 0.51 |
| band found, divider released and loop closed | 6.44 (band 18) | 6.44 (band 18) | 9.59 (band 22) |
| LMS on its slow step | 10.29 | 9.65 | 13.82 |
| frequency within 50 ppm for good | 10.29 | 9.65 | 13.82 |
| tracking gear reached | 10.80 | 10.04 | 14.33 |
| lock flag | 12.84 | 12.08 | 16.37 |
| first gain-control step of Kp | 27.24 (4 to 5) | 26.48 (4 to 5) | 30.77 (4 to 5) |
| last Kp change in 160 us | 125.55 (to 6) | 124.80 (to 9) | 63.54 (to 4) |

The band search takes one to three refine counts of 3.07 us each, and how many depends on the noise while the count
is taken when the word lies near the edge between two bands. The cold_start row below is the worst of 240 starts
that share one noise seed. Over eight seeds at 25.6 and tt (the same model parameters, 2026-12-23) the band search
took one or two refine counts, and the longest start reached 50 ppm in 13.39 us. The gain control works in windows
of 2048 to 16384 signs, so Kp keeps moving for up to about 110 us after the flag rises. Each step changes the
proportional gain by a quarter or less and is taken in lock.

## Performance

Every figure below comes from the whole `.ci/run` on a clean clone of commit 4224c3d (2026-12-26), which ran
`signoff run` on both configurations and exited 0, unless its row names another run. The divider configuration
ended SIGNOFF PASS. The loop configuration ended SIGNOFF OPEN, because three rows are missed and stand in
`signoff/pending` with their attempts: model_agreement at tt, logic_cells and logic_power_mw. The source column says where each figure comes from. "Schematic" means the transistor
netlists of spice/ with estimated wire loads and junction areas. "Extracted" means the four drawn divider cells
from their layouts with the wire between them estimated; every bench that holds the divider simulates it that way,
the closed loop included. "Model" means the loop model with its parameters measured on the netlists at the same
corner in the same run. Jitter is an estimate from simulated sensitivities and device noise, never a noisy
transient.

| row (limit) | tt | slow | fast | source, bench |
|---|---|---|---|---|
| tuning_low: lowest covered frequency, GHz (at most 3.12) | 2.903 | 2.875 | 2.889 | schematic, dco |
| tuning_high: highest covered frequency, GHz (at least 3.28) | 3.515 | 3.569 | 3.408 | schematic, dco |
| band_overlap: smallest band overlap in 3.12 to 3.28 GHz, % (at least 1) | 3.13 | 2.89 | 3.56 | schematic, dco |
| dtc_range: DTC range, ps (at least 641) | 958 | 1039 | 888 | schematic, dtc |
| duty_low: lowest FB duty, N 23 to 28, 8 mismatch samples, % (at least 40) | 47.56 | 47.97 | 47.15 | extracted divider, mmd |
| duty_high: highest FB duty, same runs, % (at most 60) | 53.58 | 54.03 | 53.18 | extracted divider, mmd |
| jitter: integrated 10 kHz to 62.5 MHz, ps rms, estimate (at most 2) | 0.454 | 0.534 | 0.425 | model, model |
| spur: worst fractional spur after the LMS, dBc (at most -40; stretch -45) | -58.7 | -50.0 | -59.6 | model, model |
| bandwidth: closed-loop -3 dB, farthest from 3.5 MHz, MHz (2 to 5) | 2.82 | 2.45 | 2.91 | model, model |
| peaking: jitter peaking, dB (at most 2) | 1.62 | 1.53 | 1.45 | model, model |
| cold_start: worst of 240 starts to 50 ppm, band search included, us (at most 20) | 18.5 | 15.9 | 16.1 | model, model |
| lock_typical, lock_corners: the transistor loop reaches and holds lock (1 = locked) | 1 | 1 | 1 | schematic with the extracted divider, loop |
| model_agreement: model against transistors on a phase step, % (at most 20) | 34.5 (missed) | 10.3 | 2.2 | the same and model, loop |
| power: supply power in lock, CML and PHY load included, mW (at most 50, tt) | 12.8 | 9.8 | 16.6 | the same, loop |
| logic_bench: failed cases of the self-checking bench (at most 0) | 0 | | | RTL around the model, logic |
| logic_cases: cases run (at least 8) | 22 | | | logic |
| reset_unknowns: outputs unknown after reset (at most 0) | 0 | | | RTL in Icarus, reset test |
| route_violations: violations after the stock flow (at most 0) | 0 | | | routed logic, flow |
| slack_slow: worst slack at slow, 5 % derate, ns (at least 0) | 0.069 | | | the same |
| slack_fast: worst slack at fast, 5 % derate, ns (at least 0) | 0.074 | | | the same |
| logic_cells: cells of the routed logic (at most 6 000) | 10 277 (missed) | | | the same |
| logic_power_mw: logic in a simulated lock, mW (at most 3 at tt) | 10.38 (missed) | | | the same |
| dtc_inl: DTC INL, ps (at most 1.5, own row) | 0.51 | 1.12 | 0.54 | schematic, dtc |
| dtc_mismatch_spur: worst spur after the LMS with the DTC's bit weights under mismatch, three seeds, dBc (at most -40, own row) | -44.7 | | | schematic, dtc_mismatch, and model |
| cml_swing: CML swing at 3.28 GHz, mV (at least 600, own row) | 1017 | 847 | 1081 | schematic, buffers |
| ckv_swing: smallest CKV peak-to-peak, V (at least 1.08, own row) | 1.30 | 1.21 | 1.36 | schematic, buffers |
| first_cell_fmax: first DIV2/3 cell counting 4 and 5, GHz (at least 3.6) | 5.56 | 4.13 | 5.56 | extracted, first_cell |
| retimer_fmax: every FB edge on its CKV edge, N 23 to 28, GHz (at least 3.6) | 4.23 | 3.70 | 4.23 | extracted, retimer |
| stream_errors: count or placement errors over the MASH's streams (at most 0) | 0 | 0 | 0 | extracted, retimer |
| duty_offset: largest distance of the duty from 50 %, % (at most 6, own row) | 3.50 | 4.04 | 3.09 | extracted, duty |

The last four rows are the drawn divider's, from `signoff/hemclock_divider.toml`. The flow's rows come from the
flow bench of the same run, which took 20.3 CPU minutes there. That whole run took 201.4 CPU minutes, and the
whole CI run of commit 75f509d, whose circuits differ only in the re-timer's Metal1 tracks, 165.9 CPU minutes,
both with nothing else on the machine and both over the project's target of 150 (README, CPU time of the
benches).

## Area

| part | area (um2) | source |
|---|---|---|
| div23_tspc, the first DIV2/3 cell | 119.62 | drawn, 12.96 x 9.23 um |
| div23, cells 2 and 3 (two instances) | 2 x 97.82 | drawn, 13.53 x 7.23 um |
| div23_static, cell 4 | 120.45 | drawn, 16.50 x 7.30 um |
| retimer | 356.48 | drawn, 29.22 x 12.20 um |
| divider, the five cells | 792.19 | sum of the drawn cells, wiring between them not drawn |
| logic, standard cells | 140 890 | routed, stock OpenROAD flow, 10 277 cells |
| logic, core | 377 410 | routed, stock OpenROAD flow |

The drawn areas are sign-off's CELL.area_um2 in the sign-off run of commit 14f628d, and the logic's come from
that run's flow bench. The DCO, the coil, the DTC, the BBPD, the
reference buffer and the CML buffer are not drawn, so their area is not given. The logic still holds about 1.7
times the 6 000 cells that the plan gives it (flow notes, Logic size).

## Power

The loop bench gives each block its own supply in the closed transistor loop and averages each one over the hold
window in lock at 25.6 (3.2 GHz), here in the sign-off run of commit 4224c3d. The logic runs in Icarus beside
ngspice there, so its power comes from the stock flow instead.

| block | tt (mW) | slow (mW) | fast (mW) |
|---|---|---|---|
| DCO core, clock buffer and CML buffer with the PHY load | 11.75 | 8.94 | 15.35 |
| divider and re-timer | 0.53 | 0.47 | 0.60 |
| DTC | 0.53 | 0.47 | 0.62 |
| reference buffer | 0.015 | 0.013 | 0.017 |
| BBPD | 0.008 | 0.007 | 0.010 |
| kit inverters that drive the logic's outputs into the blocks | -0.046 | -0.048 | -0.048 |
| total, the power row | 12.80 | 9.85 | 16.56 |
| logic, routed, simulated activity in lock, typical Liberty | 10.38 | | |
| total with the logic | 23.18 | | |

The DCO's supply also feeds the clock buffer and the CML buffer. The buffers bench at 3.28 GHz puts the clock
buffer at 1.87, 1.54 and 2.18 mW and the CML buffer with its load at 5.19, 3.74 and 7.13 mW at tt, slow and fast,
which leaves about 4.7 mW for the DCO core and the fine bank's drivers at tt. The logic's line comes from the flow bench of the same
sign-off run: report_power at the typical Liberty with both clocks at 125 MHz and the activity of an
Icarus run of the routed netlist over 1024 reference cycles in lock, every driven net simulated. It is not part of
the power row, which the loop bench judges, and the sum with it stays well inside the 50 mW of the specification.
The pin drivers' supply reads slightly negative in this run, as the loop bench prints it. Their inputs come from
the co-simulated logic, and why their average over the hold window falls below zero has not been traced.

## Jitter budget

The jitter is the model's estimate at the worst of five operating cases at each corner (26.24 at tt, 24.96 at
slow and 25.6 at fast). Every device source is taken from simulated sensitivities and device noise: impulse sensitivity
and `.noise` of the DCO, `.noise` along the DTC's and the reference buffer's edges, and the BBPD's input noise.
The reference is a stated floor of -150 dBc/Hz. Each goes through its transfer function of the loop. The MASH
residual after the DTC, the fine code's quantisation and the gain control's dither come from time-domain model
runs. The shares add in power.

| source | tt (ps rms) | slow (ps rms) | fast (ps rms) |
|---|---|---|---|
| MASH residual after the DTC | 0.314 | 0.373 | 0.283 |
| DTC device noise | 0.139 | 0.203 | 0.102 |
| BBPD slicing | 0.148 | 0.209 | 0.141 |
| gain-control dither | 0.170 | 0.145 | 0.180 |
| DCO | 0.140 | 0.119 | 0.140 |
| reference | 0.120 | 0.125 | 0.129 |
| refbuf | 0.020 | 0.035 | 0.014 |
| BBPD input noise | 0.015 | 0.042 | 0.025 |
| fine code quantisation | 0.047 | 0.082 | 0.030 |
| random part (device noise and slicing) | 0.275 | 0.343 | 0.260 |
| total, the jitter row | 0.454 | 0.534 | 0.425 |

The model bench of the sign-off run of commit 711630f made these figures. `doc/plots/phase_noise_tt.png` shows the
shares at tt by source, from the model bench of the sign-off run of commit 52f8f71 with the earlier DTC, whose DTC
share was 0.227 ps. The resistor-discharged DTC's noise is lowest at fast and highest at slow, where its delay is
longest.

## Plots

| plot | shows |
|---|---|
| ![tuning](plots/tuning_tt.png) | DCO tuning curves of every band at tt, from the dco bench |
| ![lock](plots/lock_tt.png) | lock transient of the transistor loop at tt with the model beside it |
| ![phase noise](plots/phase_noise_tt.png) | phase noise by source at tt, an estimate from simulated sensitivities and device noise |
| ![retimer](plots/layout_retimer.png) | the drawn re-timer; doc/plots/layout_div23_tspc.png, layout_div23.png and layout_div23_static.png show the other divider cells |
| ![logic](plots/flow_routing.png) | the routed logic from the stock OpenROAD flow |
