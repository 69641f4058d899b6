# hemclock

hemclock is a 3.2 GHz fractional-N bang-bang digital PLL on IHP SG13G2 (1.2 V ±5 %, -40 to 125 °C) that clocks
the PHY of a wide stacked-memory interface. It makes 3.12 to 3.28 GHz from a 125 MHz reference. A DTC delays the
reference by the MASH 1-1's accumulated phase error, so the sense-amplifier BBPD sees only the small residual. A
PI digital filter steers an LC DCO with a MIM coarse bank and switched fine and proportional banks. A CML buffer
drives the PHY, and a four-stage DIV2/3 divider ends in the duty-cycle extension re-timer, which hands the BBPD a
clean FB edge with a pulse near half a period for every modulus.

```
            +--------+      +-----+ CKD  +------+ early +-------------------------------+
 CKREF ---->| refbuf |----->| DTC |----->| BBPD |------>| logic (SystemVerilog)         |
 125 MHz    +--------+      +-----+      +------+       |  PI filter and gears, MASH 1-1,|
                               ^ dtc<10:0>   ^ FB       |  DTC path, P and group on FB   |
                               +-------------|----------|                               |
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

## Results

Every figure below comes from the whole `.ci/run` on a clean clone of commit ec78ef7, 2026-12-22, which ran
`signoff run` on both configurations. The divider configuration ended SIGNOFF PASS and the loop configuration
SIGNOFF OPEN. "Schematic" means the transistor netlists of spice/ with estimated wire loads and junction areas.
"Extracted" means the four drawn divider cells from their layouts, with the wire between them estimated in
spice/mmd.sp; every bench that holds the divider simulates it that way, the closed loop included. "Model" means the
loop model of model/ with its parameters measured on the netlists at the same corner in the same run.

| row (limit) | tt | slow | fast | source |
|---|---|---|---|---|
| tuning_low: lowest covered frequency (at most 3.12 GHz) | 2.909 | 2.881 | 2.906 | schematic, dco bench |
| tuning_high: highest covered frequency (at least 3.28 GHz) | 3.519 | 3.557 | 3.466 | schematic, dco bench |
| band_overlap: smallest band overlap in 3.12 to 3.28 GHz (at least 1 %) | 3.05 | 2.76 | 3.60 | schematic, dco bench |
| dtc_range: DTC range (at least 641 ps) | 1045 | 1504 | 797 | schematic, dtc bench |
| duty_low: lowest FB duty, N 23 to 28, 8 mismatch samples (at least 40 %) | 47.43 | 48.94 | 47.05 | extracted divider, mmd bench |
| duty_high: highest FB duty, same runs (at most 60 %) | 53.48 | 59.26 | 53.10 | extracted divider, mmd bench |
| jitter: integrated 10 kHz to 62.5 MHz (at most 2 ps rms, estimate) | 0.751 | 0.910 | 0.674 | model, model bench |
| spur: worst fractional spur after the LMS (at most -40 dBc; stretch -45) | -45.8 | -53.1 | -53.3 | model, model bench |
| bandwidth: closed-loop -3 dB (2 to 5 MHz) | 12.6 (missed) | 7.78 (missed) | 19.5 (missed) | model, model bench |
| peaking (at most 2 dB) | 4.17 (missed) | 2.55 (missed) | 2.18 (missed) | model, model bench |
| cold_start: worst of 240 starts to 50 ppm (at most 20 us) | 15.7 | 14.5 | 18.2 | model, model bench |
| lock_typical and lock_corners: the transistor loop locks (1 = locked) | 1 | 1 | 1 | schematic blocks with the extracted divider, loop bench |
| model_agreement: model against transistors (at most 20 %) | 16.6 | 14.2 | 8.3 | the same and model, loop bench |
| power: supply power in lock, CML and PHY load included (at most 50 mW, tt) | 12.5 | 9.6 | 16.2 | the same, loop bench (row at tt only) |
| logic_bench: failed cases (at most 0) | 2 (missed) | | | logic bench, cocotb and Icarus |
| logic_cases: cases run (at least 8) | 19 | | | logic bench |
| reset_unknowns: outputs unknown after reset (at most 0) | 0 | | | reset test, Icarus |
| route_violations, slack_slow, slack_fast | | | | not built (flow) |
| dtc_inl: DTC INL over the swept codes (at most 1.5 ps, own row) | 0.79 | 0.59 | 0.49 | schematic, dtc bench |
| cml_swing: CML swing at 3.28 GHz (at least 600 mV, own row) | 1017 | 848 | 1081 | schematic, buffers bench |
| ckv_swing: smallest CKV peak-to-peak (at least 1.08 V, own row) | 1.33 | 1.25 | 1.39 | schematic, buffers bench |

The drawn divider's own rows, from `signoff/hemclock_divider.toml`:

| row (limit) | tt | slow | fast | source |
|---|---|---|---|---|
| first_cell_fmax: first cell counting 4 and 5 (at least 3.6 GHz) | 5.56 | 4.13 | 5.56 | extracted, first_cell bench |
| retimer_fmax: every FB edge on its CKV edge, N 23 to 28 (at least 3.6 GHz) | 4.23 | 3.65 | 4.23 | extracted, retimer bench |
| stream_errors: count or placement errors over the MASH streams (at most 0, own row) | 0 | 0 | 0 | extracted, retimer bench |
| duty_offset: largest distance of the duty from 50 % (at most 6 %, own row) | 3.39 | 3.95 | 2.99 | extracted, duty bench |

The jitter is an estimate from simulated sensitivities and device noise (impulse sensitivity and `.noise` of the
DCO, `.noise` along the DTC's and refbuf's edges, the BBPD's input noise, the reference as a stated floor of
-150 dBc/Hz), each taken through its transfer function of the loop, plus the residual modulator noise of a
time-domain model run. At tt the shares are 0.45 ps from the DCO, 0.39 ps from the MASH residual after the DTC,
0.33 ps from the fine code's quantisation, 0.22 ps from the DTC, 0.21 ps from the BBPD's slicing and 0.11 ps from
the reference. `doc/plots/phase_noise_tt.png` (made by `python3 -m model.plot_noise` from that run's
model_parameters.json) shows them by source.

The four planted faults were caught in the same run. The DTC capacitor swap fails the DTC INL row at every
corner (it also took the spur row past -40 dBc when it was aimed there), and the LMS sign slip fails the logic
bench's untrimmed DTC case. The re-timer's group decoded from the wrong bit, patched into its schematic and its
layout script alike, still matches LVS and fails the duty_offset row, and a missing via on the re-timer's restart
net fails LVS.

Rows that are missed or not built, and plan targets that are not met, stand in `signoff/pending` with their
reasons. The bandwidth and peaking rows miss because the gain control's lag-one sign correlation follows the colour
of the noise at the BBPD more than the loop gain, so Kp settles too high (doc/notes/model.md). The same cause
fails the logic bench's two cases with the DCO gain at 0.7 and 1.4 times.

duty_high holds at slow with little margin. In the early-reset mode (N 26 and 27) the re-timer's state comes late
in the out1b window, so in one slow mismatch sample the first clear misses and the next one clears FB two CKV
periods later (doc/notes/mmd_failures.md). That race stands in `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's machines (`signoff help` is its manual).
It runs every bench that a row uses at the typical, slow and fast corners and holds each figure to the
specification's locked limits. There are two configurations. `signoff/hemclock.toml` judges the whole loop against
`signoff/hemclock.limits.toml`. `signoff/hemclock_divider.toml` judges the drawn divider cells alone: DRC, LVS,
extraction and the two rows of `signoff/hemclock_divider.limits.toml`, with the project's own rows beside them.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in `signoff/pending`.

## Drawn cells

The four divider cells are drawn, each by a short KLayout script of its own in layout/ (`make layout` writes
build/gds/). Every bench that holds them, the closed loop included, simulates their extracted netlists, and
spice/mmd.sp adds an estimated wire load on the nets between the cells until the divider is drawn as one.

| cell | devices | size (um) | area (um2) | extracted wiring (fF) | layout |
|---|---|---|---|---|---|
| div23_tspc, first DIV2/3 cell | 33 | 12.96 x 9.23 | 119.62 | 22.3 | doc/plots/layout_div23_tspc.png |
| div23, cells 2 and 3 | 33 | 13.53 x 7.23 | 97.82 | 17.7 | doc/plots/layout_div23.png |
| div23_static, cell 4 | 50 | 16.50 x 7.30 | 120.45 | 32.3 | doc/plots/layout_div23_static.png |
| retimer | 77 | 29.34 x 12.20 | 357.95 | 63.2 | doc/plots/layout_retimer.png |

The areas are sign-off's CELL.area_um2 and the wiring its CELL.wiring_fF (vdd and vss included), from the
whole run named under Results. `make layout-plots` makes the PNGs from the built GDS. The layout notes in doc/notes/
give each cell's floorplan and the failures met while drawing it.

## Set-up and use

On a fresh machine of the project's kind, two commands do the set-up and the first checks:

```
make loop     # builds the logic and runs the typical closed loop on transistors; prints whether it locked
make test     # builds the logic and passes the tests (pytest and the Icarus benches)
```

Both install the Python packages of `requirements.txt` first (numpy, matplotlib, pytest and cocotb for the logic
bench). `make bench-NAME CORNER=slow` runs one bench at one corner, `make logic-bench` the cocotb bench, and
`make signoff` the whole sign-off. CI runs `.ci/run`, which installs what it uses, builds (the logic and the
layouts), runs `make test`, then `signoff run signoff/hemclock_divider.toml` and `signoff run signoff/hemclock.toml`,
and prints `signoff/pending`. Runs outside CI: `make loop-ends` (the transistor loop at 24.96 and 26.24 at every
corner), `make divider-crossings` (the divider benches at ss and -40 C and at ff and 125 C, both at 1.14 V),
`make loop-behavioural`, `make logic-sweep`, `make bench-dco_noise` and `make flow` (the logic through the stock
OpenROAD flow, about 51 CPU minutes, see doc/notes/flow.md). `python3 -m model.lock_sequence FILE` prints the lock
sequence's times from a model bench's model_parameters.json.

## Registers

The logic has a synchronous register port on CKREF (reg_write, reg_address<3:0>, reg_wdata<15:0>,
reg_rdata<15:0>). The register map is in doc/datasheet.md (Registers), and doc/notes/logic.md describes the
ports, the sequencer and each calibration.

## The closed loop on transistors

The loop bench fits the DCO gain, the DTC gain and the band at its corner and its own 6 ps step, runs the whole
deck once with the loop held open (the pilot), and then closes it from corrected presets with a phase error and
seeded reference timing noise. It then runs the loop model from the same first error with the same reference
offsets and compares the two. `doc/notes/loop.md` describes the run and the failures met on the way, and
`doc/plots/lock_tt.png` (made by `benches/plot_lock.py` from that run's loop_errors.txt and model_errors.txt)
shows the lock transient at tt with the model beside it. `doc/plots/tuning_tt.png` (made by
`benches/plot_tuning.py` from the dco bench) shows the tuning curves. Figures from the loop bench of the same whole
run:

| figure | tt | slow | fast |
|---|---|---|---|
| simulator's own FB period spread, open loop, fixed codes, no noise (ps rms) | 0.17 | 0.23 | 0.14 |
| gear, and its FB step a cycle (ps) | 4, 3.77 | 4, 3.52 | 4, 4.33 |
| step over spread (at least 15) | 22.2 | 15.3 | 31.2 |
| reference timing noise, seeded (ps rms) | 3.77 | 3.52 | 4.33 |
| first phase error from the lock point (ps) | 28.6 | 7.4 | 42.2 |
| closed cycles | 37 | 37 | 37 |
| lock bound (ps), peak error in the hold window (ps) | 26.4, 10.1 | 24.7, 14.1 | 30.3, 9.8 |
| phase drift over the hold window (ppm, at most 50), its noise (ppm) | 9.9, 12.4 | 0.4, 10.2 | 1.0, 12.7 |
| cycle slips | 0 | 0 | 0 |
| model against transistors: slew, hold mean, hold rms (%) | 14.4, 0.2, 16.6 | 14.2, 6.3, 2.6 | 8.3, 0.1, 0.8 |
| CPU minutes: fit, pilot, closed loop | 1.7, 4.0, 16.6 | 1.6, 3.5, 15.0 | 1.6, 4.8, 21.2 |

The frequency test is still coarse: the drift's own noise is about a quarter of the limit (design review R17).

## CPU time of the benches

The whole of `.ci/run` on the clean clone of commit ec78ef7 (2026-12-22) took 149.9 CPU minutes (user and
system time of every process, from `/usr/bin/time`) and 41 minutes of wall time on 8 cores. The loop, model
and logic benches print their own CPU time. The rest is the build (logic and layouts), the tests, the deck and
divider benches, signoff's drawn checks and both fault checks, which print none.

| part | runs in a sign-off | CPU (minutes) |
|---|---|---|
| loop: 22.4, 20.1 and 27.6 at tt, slow and fast | 3 | 70.0 |
| model: 4.0, 4.0 and 4.0 | 3 | 12.0 |
| logic | 1 | 1.6 |
| build, tests, deck benches (dco, dtc, buffers, mmd over 24 samples), divider benches (first_cell, retimer, duty), drawn checks and faults | | 66.3 |
| whole of `.ci/run` | | 149.9 |

Against the run of commit 88229d7 (176.4 minutes), the mmd deck lost the kit latches that loaded P (a third less
CPU a sample), the dtc and retimer decks run at a 20 ps step ceiling, and the DTC capacitor swap is caught by the
short dtc bench instead of the model bench. That paid for the divider's benches. The bbpd and dco_noise benches
are not run in CI, since no row uses them. Spread over two cores, the 149.9 minutes come to about 75 minutes
of wall time (not run on such a machine), and the longest single run, the loop at fast, takes 28.

## Repository

| folder | holds |
|---|---|
| spice/ | one subcircuit a file, each size explained beside its device |
| rtl/ | the logic, one SystemVerilog module a file |
| model/ | the sampled loop model and its parameter sets |
| benches/ | ngspice decks, the loop, model and logic benches and the measurement code |
| tb/ | Icarus benches of the logic, the cocotb logic bench and the behavioural divider |
| layout/ | one layout script a drawn cell, and the PNG plotter |
| signoff/ | the two sign-off configurations, the locked limits copies and the pending list |
| doc/ | design review, design notes and plots |
| flow/ | the stock OpenROAD flow of the logic: configuration, constraints and the script that runs and reads it |
| tests/ | short tests of the measurement code and the model, test inputs and planted faults |
