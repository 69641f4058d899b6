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

Every figure below comes from one whole `signoff run signoff/hemclock.toml` on a clean clone of commit 642e1f1, 2026-12-22 (the
run that `.ci/run` makes). "Schematic" means the transistor netlists of spice/ with estimated wire loads and
junction areas; nothing is extracted yet, and the loop model is not built yet.

| row (limit) | tt | slow | fast | source |
|---|---|---|---|---|
| tuning_low: lowest covered frequency (at most 3.12 GHz) | 2.909 | 2.881 | 2.906 | schematic, dco bench |
| tuning_high: highest covered frequency (at least 3.28 GHz) | 3.519 | 3.557 | 3.466 | schematic, dco bench |
| band_overlap: smallest band overlap in 3.12 to 3.28 GHz (at least 1 %) | 3.05 | 2.76 | 3.60 | schematic, dco bench |
| dtc_range: DTC range (at least 641 ps) | 1045 | 1504 | 797 | schematic, dtc bench |
| duty_low: lowest FB duty, N 23 to 28, 8 mismatch samples (at least 40 %) | 47.03 | 48.17 | 46.81 | schematic, mmd bench |
| duty_high: highest FB duty, same runs (at most 60 %) | 53.05 | 53.50 | 52.81 | schematic, mmd bench |
| lock_typical and lock_corners: the transistor loop locks (1 = locked) | 1 | 1 | 1 | schematic, loop bench |
| power: supply power in lock, CML and PHY load included (at most 50 mW, tt) | 12.5 | 9.5 | 16.1 | schematic, loop bench |
| jitter, spur, bandwidth, peaking, cold_start, model_agreement | | | | not built (model) |
| logic_bench, logic_cases, reset_unknowns, route and slack rows | | | | not built |

The other block figures come from each bench's own `signoff sim` runs at the three corners, 2026-12-22:

| figure | tt | slow | fast |
|---|---|---|---|
| DTC LSB (ps), INL (ps) | 0.511, 0.77 | 0.735, 0.51 | 0.389, 0.47 |
| fine LSB (kHz), proportional unit (kHz), DCO core current (mA) | 60.8, 13.1, 3.98 | 56.5, 14.3, 3.24 | 68.9, 13.6, 4.97 |
| BBPD slope against 0.8/sigma (%), offset (ps) | +4.8, +2.6 | +4.1, -1.5 | +5.4, +1.8 |
| CML swing at 3.28 GHz (mV differential peak-to-peak) | 1017 | 848 | 1081 |
| divider: sampler slack (% of a CKV period), highest frequency counted right (GHz) | 59.9, 4.58 | 43.8, 3.39 | 70.4, 5.52 |

Rows and plan targets that are not met or not built yet stand in `signoff/pending`, each with its reason. The
divider's highest counted frequency at slow (3.39 GHz) misses the plan's 1.25 times the top band and is listed
there.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's machines (`signoff help` is its manual).
It runs every bench of `signoff/hemclock.toml` at the typical, slow and fast corners and holds each figure to the
specification's locked limits in `signoff/hemclock.limits.toml`. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Set-up and use

On a fresh machine of the project's kind, two commands do the set-up and the first checks:

```
make loop     # builds the logic and runs the typical closed loop on transistors; prints whether it locked
make test     # builds the logic and passes the tests (pytest and the Icarus benches)
```

Both install the Python packages of `requirements.txt` first. `make bench-NAME CORNER=slow` runs one bench at one
corner, and `make signoff` the whole sign-off. CI runs `.ci/run`, which
installs what it uses, builds, runs `make test`, then `signoff run signoff/hemclock.toml`, and prints
`signoff/pending`.

## The closed loop on transistors

The loop bench fits the DCO gain, the DTC gain and the band at its corner and its own 6 ps step, runs the whole
deck once with the loop held open (the pilot), and then closes it from corrected presets with a phase error and
seeded reference timing noise. `doc/notes/loop.md` describes the run and the failures met on the way, and
`doc/plots/lock_tt.png` (made by `benches/plot_lock.py` from that run's `loop_errors.txt`) shows the lock
transient at tt, and `doc/plots/tuning_tt.png` (made by `benches/plot_tuning.py` from the dco bench) the tuning
curves. Figures from the loop bench of the same whole run:

| figure | tt | slow | fast |
|---|---|---|---|
| devices in the deck | about 720 MOS | | |
| simulation rate (CPU minutes a reference cycle) | 0.38 | 0.33 | 0.48 |
| simulator's own FB period spread, open loop, fixed codes, no noise (ps rms) | 0.19 | 0.34 | 0.16 |
| gear 4 step, FB movement a cycle (ps) | 3.77 | 3.52 | 4.33 |
| step over spread (at least 10) | 20.2 | 10.3 | 27.8 |
| reference timing noise, seeded (ps rms) | 3.77 | 3.52 | 4.33 |
| first phase error from the lock point (ps) | 35.5 | 23.0 | 36.3 |
| settled within the lock bound from cycle | 5 | 5 | 5 |
| lock bound (ps), peak error over the last 16 cycles (ps) | 26.4, 10.1 | 24.7, 6.7 | 30.3, 10.6 |
| phase drift over the last 16 cycles (ppm, at most 50) | 44.1 | 5.2 | 41.1 |
| cycle slips | 0 | 0 | 0 |
| CPU minutes: fit, pilot, closed loop | 1.7, 4.6, 15.1 | 1.7, 4.0, 13.3 | 1.7, 5.8, 19.3 |

At each corner a 6 ps step met both the spread rule and the CPU budget, so the whole transistor loop serves and the
specification's two-run form is not used. The frequency test is coarse: the drift fitted over 16 noisy cycles
carries about 25 ppm rms of noise. Random jitter and phase noise have not been estimated yet. A noiseless
transistor run shows no random jitter, and none is quoted from it.

## CPU time of the benches

| bench | CPU a run | runs in a sign-off |
|---|---|---|
| dco | 2.6 to 3.1 minutes | 3 |
| dtc | 4.1 to 4.2 minutes | 3 |
| bbpd | 2.6 to 3.0 minutes | 3 |
| buffers | 7 seconds | 3 |
| mmd | 3.3 to 4.0 minutes a sample | 24 (8 mismatch samples at each corner) |
| mmd_stream | 4.6 to 5.0 minutes | 3 |
| loop | 19 to 27 minutes | 3 |

The loop figures come from the whole run above and the others from each bench's own runs of 2026-12-22. The
whole run took 40 minutes of wall time on 8 cores, with the loop bench as the critical path.

## Repository

| folder | holds |
|---|---|
| spice/ | one subcircuit a file, each size explained beside its device |
| rtl/ | the logic that acts in the loop, one SystemVerilog module a file |
| benches/ | ngspice decks, the loop bench and the measurement code |
| tb/ | Icarus benches of the logic and the behavioural divider |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| doc/ | design review, design notes and plots |
| tests/ | short tests of the measurement code |
