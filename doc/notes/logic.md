# Loop logic

The logic that acts inside the loop is the PI filter with its acquisition gears, the MASH 1-1, the DTC path and the divider control, under one top, `loop_logic`. It runs on CKL, the falling edge of FB, which in lock comes about 4 ns after each comparison, so the BBPD sign has settled and the DTC chain is idle whenever the logic moves. The band search, lock detector, sequencer, LMS and register block are not written yet, and their settings come in as presets for now.

Every comparison is handled the same way. At CKL the sign (`early`) is taken straight into the PI filter, the new fine and proportional codes leave the logic, and the MASH steps once. The modulus of that step is registered on the next FB rising edge as P<3:0> and the group g. The transistor divider reads P before its re-timer (TO_RT), so a value registered on an FB rising edge is counted from the following FB rising edge on. The residual of the same step is held for one more CKL (`residual_delayed`) before it is scaled into the DTC code, so that the DTC moves CKD on the same reference edge at which the divider moves FB. The DTC code and the modulus that belong to reference edge k+1 both come from the MASH step at CKL of cycle k-2.

For MASH step j, with FB rise k compared against CKD k and CKL k following FB rise k:

| edge | modulus m(j) | residual r(j) |
|---|---|---|
| CKL j | computed by the MASH | computed by the MASH |
| FB rise j+1 | registered as P and g | |
| CKL j+1 | | moved to residual_delayed, DTC code leaves the logic |
| FB rise j+2, CKD j+2 | read by the divider, counted until FB rise j+3 | code captured by the DTC |
| FB rise j+3, CKD j+3 | FB carries the phase of m(j) | CKD delayed by r(j) |

Only this feed-forward path is one cycle longer. The loop filter still acts on the DCO one CKL after the comparison.

## Modules

| module | clock | function |
|---|---|---|
| mash11 | CKL | MASH 1-1, 20-bit fraction, one-LSB LFSR dither in the first accumulator, gives N (N_int - 1 to N_int + 2) and the residual phase in DCO periods |
| dtc_path | none | residual times the DTC gain, rounded and held to 0 to 2047 |
| modulus_reg | FB rising | P = N - 16 and the Gray group (00 for N 16 to 23, 01 for 24 to 27, 11 for 28 to 31), with the start trim before the first FB edge |
| gear_control | CKL | steps the gear up by one after a 16-sign window whose early and late counts differ by 4 or less |
| pi_filter | CKL | integral and proportional paths, fine code and proportional code |
| loop_logic | CKL, CKREF | the top, with residual_delayed on CKL, the band and restart count on CKREF rising and the restart release on CKREF falling |
| loop_cosim | none | simulation shell for d_cosim that reads the settings from plusargs |

The residual is `1 + acc2(old) - acc2(new)` periods, between 0 and 2. The DTC code is the delayed residual times the gain in LSB per period, rounded, plus `dtc_offset`, and the sum is held at 2047. With a gain of 390.625 (0.8 ps LSB at 3.2 GHz) and no offset the code runs from 0 to 781. It sits at 391 after reset, because residual_delayed resets to one period.

## Loop filter and gears

In the tracking gear (gear 8) a sign sets the proportional code to 16 - Kp when early and 16 + Kp when late, and the integral moves by Ki = Kp x 223 / 32 in units of 1/1024 fine LSB. The value 223/1024 is the proportional unit over the fine LSB (12 kHz over 55 kHz), so Ki is Kp / 32 in frequency. The integral keeps 10 fraction bits and only its integer part reaches the fine bank.

In gears 0 to 7 the proportional bank stays at 16 and the proportional step is added to the fine code instead. The step is `acq_step >> gear` fine LSBs, so with acq_step = 400 it runs 400, 200, 100, 50, 25, 12, 6 and 3 LSB, and gear 0 is about 0.7 % of 3.2 GHz. Ki is again the step over 32. The gear starts at `gear_start` and climbs by one after every balanced window until it reaches `gear_stop`. A window whose signs all point one way keeps the gear, because the phase is still being pulled in. Setting `gear_start = gear_stop` holds one gear, which is how the lock test below runs.

Every code raises the DCO frequency as it rises, so a late sign (FB after CKD) raises the fine and proportional codes. Both codes saturate at their ends instead of wrapping.

## Settings

The settings are quasi-static inputs of loop_logic. In d_cosim they are plusargs on the model line, read once at start by loop_cosim, so a run changes them without a rebuild.

| plusarg | input | default | meaning |
|---|---|---|---|
| n_frac | word[24:0] | 25.6 | N + alpha, rounded to 20 fraction bits |
| band | band_preset[4:0] | 16 | coarse band, loaded on CKREF rising while restart is asserted |
| fine | fine_preset[10:0] | 1024 | fine code until the first CKL, and the integral's start |
| dtc_gain | dtc_gain[19:0] | 390.625 | DTC LSB per DCO period, 8 fraction bits |
| dtc_offset | dtc_offset[10:0] | 0 | DTC LSB added to the scaled residual |
| start_trim | start_trim[2:0] | 0 | signed trim (-4 to 3) of the modulus shown before the first FB edge |
| kp | kp[3:0] | 4 | proportional units in the tracking gear |
| gear | gear_start[3:0] | 0 | first gear |
| gear_stop | gear_stop[3:0] | 8 | last gear (8 and above is tracking) |
| acq_step | acq_step[10:0] | 400 | gear 0 step in fine LSB |
| restart_cycles | restart_cycles[7:0] | 4 | restart falls on the first CKREF falling edge after this many rising edges |
| hold | hold | 0 | 1 freezes the filter and the gears (open loop) |
| open_cycles | hold | 0 | K above 0 freezes the filter and the gears for the first K CKL edges |

The start trim moves every FB edge after the first by whole DCO periods, and `dtc_offset` places CKD within one period, so the two together set the phase at which a run starts. The transistor loop bench takes both from its open-loop pilot run.

Restart is released only after a rising CKREF edge has loaded the band preset, so `restart_cycles` = 0 still starts in the right band.

`open_cycles` is counted in loop_cosim on FB falling edges, and the filter first moves on CKL K + 1 (with K = 3, at the fourth CKL).

## Using the logic in ngspice

`make logic` builds two Icarus images into build/logic: loop_cosim.vvp for the transistor loop, and loop_behavioural.vvp, which adds the behavioural divider for the deck below. d_cosim passes the inputs first and then the outputs, each in the order of the module's ports, and every vector goes most significant bit first. The instance for the transistor loop is

```
alogic [ckref_d fb_d early_d rst_n] [p3 p2 p1 p0 g1 g0 restart
+ dtc10 dtc9 dtc8 dtc7 dtc6 dtc5 dtc4 dtc3 dtc2 dtc1 dtc0
+ f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 q4 q3 q2 q1 q0 b4 b3 b2 b1 b0] logic
.model logic d_cosim simulation="ivlng" delay=1e-12
+ sim_args=["build/logic/loop_cosim.vvp" "+n_frac=25.6" "+band=16" "+fine=1024"
+ "+dtc_gain=390.625" "+dtc_offset=0" "+start_trim=0" "+kp=4" "+gear=6" "+gear_stop=6"
+ "+acq_step=400" "+restart_cycles=4" "+hold=0" "+open_cycles=0"]
```

with ngspice started in the project's root so that the image path resolves. The analog FB, CKREF and BBPD output reach the digital inputs through an adc_bridge at vdd/2. Every output bit goes through a dac_bridge into a kit sg13g2_buf_1 (pins X A VDD VSS, output first), and the buffer output is the control pin. The d_cosim delay must be set, because it defaults to 1 ns. Only one d_cosim instance of Icarus can run in an ngspice process, so any other Verilog of a deck belongs in the same top (as tb/loop_behavioural_top.sv does).

The Verilog has no delays. A code therefore leaves d_cosim 1 ps after the CKL event and reaches the buffer output after the bridge ramp (20 ps) and the buffer. At the fine-code pins with a 5 fF wire load this took 66.6 ps at tt, 90.6 ps at slow and 51.0 ps at fast (median over the lock runs below).

## Start after restart

Restart holds the divider and is released on a CKREF falling edge. The transistor divider's first FB edge comes 17 to 18 CKV cycles (about 5.5 ns) after the release, which puts it close to the next CKD. The restart count and the band load stay on rising edges.

After its first FB edge the divider counts two periods that the MASH does not account for. The first counts the modulus that P shows before that edge (N_int + start_trim, since the MASH has not stepped yet), and the second counts the value registered on that edge (N_int). With no trim, every FB edge from the third on is therefore 2 alpha x T_DCO earlier against CKD than the first (375 ps at 25.6), which is one alpha x T_DCO (187 ps) more than before the divider's extra pipeline cycle. The offset is constant, and the loop would have to pull it in. The benches place CKD for it instead. The behavioural deck does so with its DTC offsets and judges the loop from the third FB edge on, and the transistor loop bench sets start_trim and dtc_offset from its pilot run. In the behavioural lock run at tt below, the first three FB edges came 397, 208 and 19 ps after their CKD.

## Behavioural loop

benches/loop_behavioural.sp closes the loop on behavioural blocks, and `make loop-behavioural` (benches/logic_loop.py) runs it and prints the figures. The DCO is an XSPICE d_osc whose frequency is 3.2 GHz x (1 + 0.0055 (band - 16)) + 55 kHz (fine - 1024) + 12 kHz (prop - 16), set by a B-source from the kit buffers' outputs. The divider is the Verilog model tb/divider_model.sv. It takes P from the buffered pins as FB rises, as the transistor cells do, and holds FB high for half the count. Its first FB edge comes on CKV edge `first_rise` after restart falls, whatever P is. The deck uses 25 rather than the transistor divider's 17 to 18, because an earlier edge would put FB about 2 ns ahead of CKD, out of the behavioural DTC's reach. The DTC is a chain of eleven binary stages of XSPICE gates (0.8 ps LSB) behind a fixed 483 ps delay, with its code register on CKD rising, and the BBPD is a d_dff clocked by CKD with FB as data. The reference is an ideal 125 MHz d_osc, because an adc_bridge would add up to a time step of jitter to a real edge. Every edge time in this deck is exact event arithmetic, which is what the lock test needs.

The lock test starts at N + alpha = 25.6, band 16 and fine code 1030, so the DCO starts 330 kHz (103 ppm) fast. With dtc_offset = 391 (one DCO period, so the code runs from 391 to 1172) the third FB edge comes 20 ps after its CKD. The run lasts 300 reference cycles in gear 6 held. Per design review R12 the gear is chosen so that one proportional step moves the FB edge by far more than the simulator's own cycle-to-cycle FB spread. The open-loop case (hold = 1, fixed codes) measures that spread as the rms change of the FB period less its count of DCO periods, where the count of each period is the P in force just before the FB edge that starts it. Here the spread is below 1e-9 ps, and gear 6 moves FB by 6 x 55 kHz / 3.2 GHz x 8 ns = 0.825 ps a cycle. The transistor loop has to measure its own spread and may need a coarser gear.

The acquisition case starts at fine code 1100 (4.2 MHz, 1300 ppm fast) in gear 0 and lets the gears climb to tracking (Kp = 4, 0.12 ps a cycle). It runs 500 cycles and is judged on the last 150. Its start error is larger than in the lock test. At its faster start frequency one CKV edge falls just before the release instead of just after it, which delays every FB edge by one DCO period.

A run counts as locked when there is no slip, the FB - CKD error stays within three proportional steps of the last gear plus one DTC LSB (the DTC rounding a noiseless loop can't remove) for the cycles judged, and both signs occur there. The bound is 3.3 ps in the lock test and 1.2 ps in tracking. Cycles are counted from the third FB edge after restart.

| figure | tt | slow | fast |
|---|---|---|---|
| lock test: start error at the third FB edge (ps) | 18.8 | 21.1 | 18.7 |
| lock test: settled from cycle | 34 | 36 | 34 |
| lock test: cycle slips | 0 | 0 | 0 |
| lock test: mean and peak error, last 200 cycles (ps) | 0.024, 1.32 | 0.007, 1.31 | 0.030, 1.27 |
| lock test: DCO frequency error, last 200 cycles (ppm) | 0.70 | 0.28 | 0.11 |
| open loop: FB spread (ps) | 3.7e-10 | 6.0e-10 | 5.5e-10 |
| acquisition: start error at the third FB edge (ps) | 181.6 | 184.1 | 181.5 |
| acquisition: settled in tracking from cycle | 154 | 144 | 144 |
| acquisition: cycle slips | 0 | 0 | 0 |
| acquisition: mean and peak error, last 150 cycles (ps) | -0.004, 0.43 | -0.005, 0.44 | 0.002, 0.44 |
| acquisition: DCO frequency error, last 150 cycles (ppm) | 0.19 | 0.22 | 0.20 |
| CPU time per reference cycle, lock test (s) | 0.40 | 0.36 | 0.41 |

These come from `python3 benches/logic_loop.py lock open acquire --corner C`, run on 2026-12-22 after `make logic`. The corner changes only the kit buffers (MOS section, supply and temperature), since the behavioural blocks have no corner. The three cases took 5.5 CPU minutes at tt and slow and 6.2 at fast, and wall-clock time was within 2 % of the CPU time. The CPU time per cycle follows the machine's load (0.31 to 0.41 s over the nine runs), so it is a rough figure.

## Where the timing contract is not followed

- The plan has P, registered on FB rising, count the divider period that this edge starts. The transistor divider reads P before its re-timer, so the value counts from the next FB rising edge. The residual is delayed by one CKL to match, and the MASH step for reference edge k+1 is taken at CKL of cycle k-2 instead of k-1.
- The DTC code is not registered at the output. It is the product of residual_delayed (clocked by CKL) and the gain plus the offset, so it settles one multiplier and one adder delay after CKL and must be stable at the DTC before the next CKD rising, about 4 ns later. The flow has to constrain this path from CKL to the output.
- Before the first FB edge after reset, P and g show N_int + start_trim from the MASH combinationally, so that the divider counts a valid modulus from its first edge. From the first FB rising edge on they come from the register.
- Restart is released on a CKREF falling edge, not a rising one, to put the transistor divider's first FB edge near a CKD.
- The band is loaded on CKREF rising while restart is asserted, not on CKL, because CKL does not run while the divider is held.
- The behavioural DTC moves its stage selects 1 ns after CKD falls, when every stage is low, so that a select never cuts an edge in flight. The code is still captured on CKD rising and applies from the following reference edge, as in the DTC.

## Parts still to come, and the rules they must keep

The start-up sequencer, the lock detector, the band search, the LMS, the gain control and the register block are not written yet. A second reading of the plan (design review R13 to R15) adds three rules that they must keep, and each has its case waiting in `signoff/pending` until the logic bench runs it.

- Cold start. A fast-step LMS runs first, from one reset DTC gain that is the same at every corner, and the gain control stays frozen until the LMS has converged. With the DTC gain 40 % off at slow, the MASH residual reaches the BBPD as about 51 ps rms, the sign autocorrelation turns negative, and a gain control left running would drive Kp to its minimum and stall the frequency settling. The LMS time counts in the 20 us of the cold-start row.
- Stopped FB. A watchdog on CKREF clears the lock flag, aborts any pending handshake and restarts the sequencer when FB has not toggled for a few reference cycles. Without it a stopped DCO or divider also stops CKL, and the flag, the count and a frequency-word handshake freeze where they were. The logic bench gets a case that stops FB while locked.
- Frequency writes. A write runs the band refine unless the new target lies within about one coarse step of the band's centre. A write that stays inside the fine range but near its end (3.150 to 3.195 GHz at -40 C is +1.43 % of a 3 % range) leaves no room for the drift to 125 C. The logic bench gets a case that drifts the DCO over the full temperature range after such a write.
