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

Every figure below comes from the run named beside it. "Schematic" means the transistor netlists of spice/ with
estimated wire loads; nothing is extracted yet, and the loop model is not built yet.

| row (limit) | tt | slow | fast | source, run |
|---|---|---|---|---|
| tuning_low: lowest covered frequency (≤ 3.12 GHz) | 2.909 | 2.881 | 2.906 | schematic, dco bench |
| tuning_high: highest covered frequency (≥ 3.28 GHz) | 3.519 | 3.557 | 3.466 | schematic, dco bench |
| band_overlap: smallest overlap in 3.12 to 3.28 GHz (≥ 1 %) | 3.05 | 2.76 | 3.60 | schematic, dco bench |
| dtc_range: DTC range (≥ 641 ps) | 1045.3 | 1503.9 | 797.2 | schematic, dtc bench |
| duty_low and duty_high: FB duty over N 23 to 28, 8 mismatch samples (40 to 60 %) | MMD_TT | MMD_SLOW | MMD_FAST | schematic, mmd bench |
| lock_typical: transistor loop locks at tt (1 = locked) | 1 | | | schematic, loop bench |
| power: supply power in lock, CML and PHY load included (≤ 50 mW) | 12.42 | | | schematic, loop bench |
| jitter, spur, bandwidth, peaking, cold_start, model_agreement | | | | not built (model) |
| lock_corners: the loop locks at slow and fast | | | | not closed yet |
| logic bench, reset test, flow rows | | | | not built |

The block figures come from `signoff sim signoff/hemclock.toml BENCH --corner C` runs of 2026-12-22, and the loop
figures from `signoff sim signoff/hemclock.toml loop --corner tt` of 2026-12-22. Both are schematic figures: the
SPICE netlists of spice/ with estimated wire loads and junction areas, nothing extracted.

Other block figures from the same runs:

| figure | tt | slow | fast |
|---|---|---|---|
| DTC LSB (ps), INL (ps) | 0.511, 0.77 | 0.735, 0.51 | 0.389, 0.47 |
| fine LSB (kHz), proportional unit (kHz), DCO core current (mA) | 60.8, 13.1, 3.98 | 56.5, 14.3, 3.24 | 68.9, 13.6, 4.97 |
| BBPD gain against 0.8/sigma (%), offset (ps) | +4.8, +2.6 | +4.1, -1.5 | +5.4, +1.8 |
| CML swing at 3.28 GHz (mV differential peak-to-peak) | 1017 | 848 | 1081 |

Rows that are not met or not built yet stand in `signoff/pending`, each with its reason.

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
deck once with the loop held open (the pilot), and then closes it from corrected presets with a phase error of
about 30 ps from the BBPD's own zero and seeded reference timing noise. `doc/notes/loop.md` describes the run and
the failures met on the way, and `doc/plots/lock_tt.png` shows the lock transient. The figures of the typical run
(`signoff sim signoff/hemclock.toml loop --corner tt`, 2026-12-22):

| figure | value |
|---|---|
| devices in the deck | about 670 MOS (PSP), kit resistors and MIM capacitors |
| simulation rate | 0.42 CPU minutes a reference cycle |
| simulator's own FB period spread, open loop, fixed codes, no noise | 0.095 ps rms |
| gear of the lock test | gear 5, 12 fine LSB, 1.83 ps of FB movement a cycle (19 times the spread) |
| reference timing noise | 1.83 ps rms, seeded |
| phase error at the first compared edge, from the lock point | 34.7 ps |
| settled within 12.8 ps of the lock point from cycle | 12 |
| peak error and phase drift over the last 16 cycles | 3.2 ps, 19.8 ppm |
| cycle slips | 0 |
| CPU time: fit, pilot, closed loop | 1.9, 5.0 and 19.1 minutes |

A 6 ps step meets both the spread rule (the gear step is more than ten times the spread) and the CPU budget at tt,
so the whole transistor loop serves and the specification's two-run form is not used. Random jitter and phase
noise have not been estimated yet. A noiseless transistor run shows no random jitter, and none is quoted from it.

## CPU time of the benches

| bench | CPU a run (tt) | runs in a sign-off |
|---|---|---|
| dco | 2.7 minutes | 3 |
| dtc | 4.1 minutes | 3 |
| bbpd | 2.6 minutes | 3 |
| buffers | 7 seconds | 3 |
| mmd | MMD_CPU | 24 (8 mismatch samples at each corner) |
| mmd_stream | STREAM_CPU | 3 |
| loop | 26 minutes | 3 (slow and fast still open) |

These are the CPU times that each bench's own runs of 2026-12-22 took at tt.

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
