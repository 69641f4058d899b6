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

Every figure below comes from the whole `.ci/run` on a clean clone of commit 4224c3d (2026-12-26), which ran
`signoff run` on both configurations and exited 0, unless its row names another run. The divider configuration
ended SIGNOFF PASS and the loop configuration SIGNOFF OPEN: the only rows that failed there are model_agreement at
tt, logic_cells and logic_power_mw, and they stand in `signoff/pending` with their attempts. "Schematic" means the transistor netlists of spice/ with
estimated wire loads and junction areas. "Extracted" means the four drawn divider cells from their layouts, with
the wire between them estimated in spice/mmd.sp; every bench that holds the divider simulates it that way, the
closed loop included. "Model" means the loop model of model/ with its parameters measured on the netlists at the
same corner in the same run. doc/datasheet.md gives the same table with the lock sequence, area, power by block and
the jitter budget.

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

The jitter is an estimate from simulated sensitivities and device noise (impulse sensitivity and `.noise` of the
DCO, `.noise` along the DTC's and refbuf's edges, the BBPD's input noise, the reference as a stated floor of
-150 dBc/Hz), each taken through its transfer function of the loop, plus the residual modulator noise, the fine
code's quantisation and the gain control's dither from time-domain model runs. In the same run the largest shares at tt
were 0.31 ps from the MASH residual after the DTC, 0.17 ps from the gain control's dither, 0.15 ps from the BBPD's
slicing, and 0.14 ps each from the DCO and the DTC. `doc/plots/phase_noise_tt.png` (made by `python3 -m
model.plot_noise` from the model_parameters.json of the sign-off run of commit 52f8f71, with the earlier DTC) shows
the shares by source.

The gain control correlates a pseudo-random dither of the fine code with the next BBPD sign and steps Kp until
that correlation reaches its target, so one register setting gives 2.4 to 3.8 MHz of bandwidth over every band
and corner in the model. An earlier form, which used the lag-one correlation of the signs, followed the colour of
the noise at the BBPD more than the loop gain and missed the bandwidth and peaking rows (doc/notes/model.md).

The four planted faults were caught in the same run. The DTC capacitor swap fails the DTC INL row at every corner,
and the LMS sign slip fails the logic bench's untrimmed DTC case. The re-timer's group decoded from the wrong bit,
patched into its schematic and its layout script alike, still matches LVS and fails the duty_offset row, and a
missing via on the re-timer's restart net fails LVS.

The logic holds its settings once and gates what idles in lock (design review R30 to R33). doc/notes/logic.md describes it, and doc/notes/flow.md gives the flow's attempts on it and the cells of each module against the plan's budget.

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
| retimer | 74 | 29.22 x 12.20 | 356.48 | 58.6 | doc/plots/layout_retimer.png |

The areas are sign-off's CELL.area_um2 and the wiring its CELL.wiring_fF (vdd and vss included), from the whole
run named under Results. `make layout-plots` makes the PNGs from the built GDS. The layout notes in doc/notes/ give
each cell's floorplan and the failures met while drawing it.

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
`make loop-behavioural`, `make logic-sweep`, `make bench-dco_noise` and `make flow` (the flow bench alone, the logic
through the stock OpenROAD flow, about 24 CPU minutes, see doc/notes/flow.md). `python3 -m model.lock_sequence FILE` prints the lock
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
| simulator's own FB period spread, open loop, fixed codes, no noise (ps rms) | 0.23 | 0.47 | 0.12 |
| gear, and its FB step a cycle (ps) | 4, 3.95 | 3, 7.37 | 5, 2.07 |
| step over spread (at least 15) | 17.2 | 15.7 | 17.3 |
| reference timing noise, seeded (ps rms) | 3.95 | 7.37 | 2.07 |
| restart cycles, first error's miss of its aim (ps) | 1, -0.22 | 1, -0.07 | 1, 0.04 |
| first phase error (ps), lock point (ps) | 29.4, 30.7 | 48.2, 41.3 | -11.0, 24.1 |
| closed cycles, hold window (cycles) | 38, 32 | 38, 32 | 38, 33 |
| lock bound (ps), peak error in the hold window (ps) | 27.7, 15.5 | 51.6, 29.8 | 14.5, 7.3 |
| phase drift over the hold window (ppm, at most 50), its noise (ppm) | -11.9, 16.5 | 1.6, 31.0 | -1.4, 7.1 |
| cycle slips | 0 | 0 | 0 |
| the DCO's own settling against the pilot's mean, first and last compared cycle (MHz) | -0.08, 0.11 | -0.21, 0.31 | 0.02, -0.04 |
| model against transistors: slew, hold mean, hold rms (%) | 3.0, 1.2, 34.5 | 4.1, 10.3, 0.3 | 2.2, 1.2, 1.0 |
| power in lock (mW) | 12.80 | 9.85 | 16.56 |
| CPU minutes: fit with the DCO's settling run, pilot, closed loop | 3.3, 4.0, 19.5 | 3.2, 3.3, 15.9 | 3.2, 5.0, 24.3 |

The first error is placed within 25 ps of its aim at every corner from the divider's start trim, the DTC offset,
the side of the aim and up to four added reference cycles before the divider's release, each of which moves the
DCO's phase at the release by the amount that the pilot's own CKV edges show (loop notes, Placing the first
error). No corner needs extra slew cycles. At fast the bench aimed early of its flip estimate and the loop still
settled without a slip. The frequency test is still coarse: the drift's own noise is a seventh to three fifths of the
limit (design review R17). The model's hold rms came out 35 % below the transistor run's at tt (4.42 against 6.75
ps), past the 20 % of model_agreement, while the slew and the hold mean agree within 3.1 % there, and slow and
fast meet the row (loop notes, Model agreement; DTC notes, Output stage).

## CPU time of the benches

The whole of `.ci/run` on the clean clone of commit 75f509d (2026-12-25) took 165.9 CPU minutes (user and system
time of every process, from `/usr/bin/time`) and 37.7 minutes of wall time on 8 cores, with nothing else on the
machine. Its circuits, benches and logic are those of commit 711630f, and every figure of its rows came out the
same. The run of commit 4224c3d (2026-12-26), whose figures the Results give and whose circuits differ from it only in the
re-timer's Metal1 tracks, took 201.4 CPU minutes and 48.2 minutes of wall time, also with nothing else on the
machine. Every bench that prints its CPU time took longer there, the model bench, which holds no drawn cell, 5.1 to
5.3 minutes a corner against 4.0, so the machine ran slower that day; how much of the difference is the machine's
was not measured. The run of commit 7d0b947, documents only on top of it, took 216.1 CPU minutes and
51.2 minutes of wall time the same day, with every figure as in the run of 4224c3d. The project's target is 150, so that a run on two cores stays inside CI's 120 minutes: the target is missed
by 15.9 minutes in the run of 75f509d and by 51.4 in that of 4224c3d, and bench_cpu_targets in `signoff/pending` says so. The flow, loop, model, logic and dtc_mismatch
benches print their own CPU time. The rest is the build (logic and layouts), the tests, the deck benches, the
divider benches, signoff's drawn checks and both fault checks, which print none; the wall time of each of their
run folders, one ngspice thread each, is given beside them as an estimate of their CPU time.

| part | runs in a sign-off | CPU (minutes), run of 75f509d | run of 4224c3d | run of 711630f, loaded | run of 14f628d |
|---|---|---|---|---|---|
| flow: synthesis to routed logic on two threads, timing at slow and fast, simulated lock and power | 1 | 17.7 | 20.3 | 30.0 | 23.8 |
| loop: 20.6, 17.2 and 24.0 at tt, slow and fast (fit with the DCO's settling run, pilot and closed loop) | 3 | 61.8 | 81.6 | 138.2 | 89.5 |
| model: 4.0 at each corner | 3 | 12.1 | 15.5 | 24.9 | 15.7 |
| logic | 1 | 3.5 | 4.5 | 7.0 | 5.0 |
| dtc_mismatch: three samples at tt, 1.5 each | 3 | 4.4 | 5.3 | 8.3 | not built |
| the rest: mmd over 24 samples (about 22.5 of wall time), dtc (10.0), retimer (8.3), dco (8.0), first_cell (3.9), duty (1.6) and buffers (0.3), then the build, tests, drawn checks and faults | | 66.5 | 74.2 | 117.0 | 88.4 |
| whole of `.ci/run` | | 165.9 | 201.4 | 325.4 | 222.4 |

The run of commit 711630f shared its machine with up to four other model-bench simulations, so its figures are
inflated: two processes on one core each count their full time. The run of commit 14f628d had the machine to
itself too, with the chain of weak inverters in the DTC, and took 56.5 minutes more; the model bench alone took
5.3 minutes a corner there against 4.0. What part of that difference is the machine's was not measured. The loop bench is the largest part,
and the plan's 21 minutes a corner are missed at fast; its time-out is 60 minutes, because the fast corner passed
45 minutes of wall time on a loaded machine. Its closed run steps at 6 ps through every DCO period, so the device
models' evaluation sets its cost: with KLU in place of the default solver the pilot at tt took the same 3.2 minutes,
and at fast its operating point failed (`signoff sim signoff/hemclock.toml loop --corner C` on commit 75f509d
with `.option klu` in the loop's decks, 2026-12-25, not kept). The bbpd and dco_noise benches are not run in CI,
since no row uses them. Spread over two cores, the 165.9 minutes come to about 83 minutes of wall time (not run on
such a machine), and the fifth by which load moves a run takes that to about 100, inside CI's 120; the 201.4 minutes of the run
of 4224c3d come to about 101 and 121, past it. The target of 150 CPU minutes, which keeps that margin on any
machine, is still missed.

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
