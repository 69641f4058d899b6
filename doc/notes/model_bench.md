# Model bench

The model bench (`python3 benches/model_bench.py`, bench `model`) measures the refbuf, DTC and BBPD at its corner (benches/block_noise.py), calls the DCO bench's `measure_dco`, saves the parameter set as model_parameters.json in the run folder and runs the loop model. It prints the row figures first, then every model figure and parameter.

The DTC table comes from one transient through refbuf and DTC, with a new code every reference cycle: code 0, each bit alone, then 96, 1365, 682 and 2047 as checks of the sum. The refbuf and DTC random jitter is an estimate from simulated sensitivities and device noise: .noise at bias points along the full-scale edge of every node, each node held by a DC-only current hold, accumulated over the edge and divided by the slope there. The BBPD offset comes from a bisection on the bbpd bench's deck, its window from resolution time against skew, and its noise from .noise at the balanced input.

## Results

The model bench in the whole sign-off run of commit 88229d7 (`signoff run signoff/hemclock.toml` on a clean clone, 2026-12-22), schematic.

| figure | tt | slow | fast |
|---|---|---|---|
| jitter (ps rms, model, estimate) | 0.751 | 0.910 | 0.674 |
| spur (dBc, model) | -45.8 at 24.96, 5 MHz | -53.1 at 24.96, 5 MHz | -53.3 at 26.01, 3.75 MHz |
| bandwidth (MHz, model) | 12.6 (missed) | 7.78 (missed) | 19.5 (missed) |
| peaking (dB, model) | 4.17 (missed) | 2.55 (missed) | 2.18 (missed) |
| cold start (us, worst of 240) | 15.7 | 14.5 | 18.2 |
| Kp that the gain control settled at | 4 | 15 | 15 |
| DTC LSB (ps), INL (ps), worst check of the sum (ps) | 0.511, 0.73, 0.36 | 0.735, 0.75, 0.57 | 0.390, 0.72, 0.45 |
| DTC, refbuf white jitter an edge (ps rms, estimate) | 0.59, 0.063 | 1.06, 0.108 | 0.38, 0.040 |
| BBPD offset (ps), noise (ps rms, estimate) | +2.56, 0.058 | -1.55, 0.151 | +1.80, 0.089 |
| CPU: blocks, DCO, whole bench (min) | 2.04, 2.08, 4.60 | 1.83, 1.95, 4.36 | 1.76, 2.08, 4.45 |

The worst cold start at every corner was a start at -3.5 ns with the DCO 0.84 % slow. Before the frequency aid and the LMS from gear 5 were added, one, four and one of the 240 starts never locked at tt, slow and fast (`signoff sim signoff/hemclock.toml model --corner C` on commit c3bdaac, 2026-12-22), and the bench printed no lock_us.

With the dither gain control, the sigma-delta and ki_shift 6 in the logic, the bench was run at each corner on the model of commit 0a3d830 (`signoff sim signoff/hemclock.toml model --corner C --out /tmp/h_gain/model_C`, 2026-12-23). Its block fits came out the same as those of tests/cases/logic_parameters_C.json, and so did every loop figure.

| figure | tt | slow | fast |
|---|---|---|---|
| jitter (ps rms, model, estimate) | 0.636 | 0.784 | 0.532 |
| spur (dBc, model) | -46.3 at 26.01, 1.25 MHz | -53.1 at 25.01, 1.25 MHz | -55.6 at 26.001, 0.38 MHz |
| bandwidth (MHz, model, farthest from 3.5) | 4.09 (2.95 to 4.09) | 2.86 (2.86 to 3.87) | 2.79 (2.79 to 3.89) |
| peaking (dB, model) | 1.60 | 1.26 | 1.16 |
| cold start (us, worst of 240) | 15.8 | 14.8 | 19.7 |
| Kp settled at, worst-jitter case | 5 | 7 | 3 |
| CPU: loop model (s), whole bench (min) | 50.5, 4.47 | 46.2, 4.25 | 45.7, 4.47 |

Every row that the bench judges is met at every corner.

## DTC crossings

Two crossings that the corners leave out, ss, 1.14 V, -40 C and ff, 1.14 V, 125 C, are where the DTC's stages drift apart most (Reference buffer and DTC, Crossings). The bench was run at both on the DTC of commit 711630f, 2026-12-25:

```
signoff sim signoff/hemclock.toml model --corner slow --at vdd=1.14 --at temp=-40 --out DIR
signoff sim signoff/hemclock.toml model --corner fast --at vdd=1.14 --at temp=125 --out DIR
```

Every row that the bench judges is met at both.

| figure | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C |
|---|---|---|
| jitter (ps rms, model, estimate) | 0.448 | 0.481 |
| spur (dBc, model) | -51.5 at 26.01 | -60.9 at 26.001 |
| bandwidth (MHz, model, farthest from 3.5) | 2.71 | 2.70 |
| peaking (dB, model) | 1.75 | 1.55 |
| cold start (us, worst of 240) | 16.1 | 16.1 |
| Kp settled at, worst-jitter case | 7 | 4 |
| DTC LSB (ps), INL of the weight run (ps), worst check of the sum (ps) | 0.501, 1.34, 0.55 | 0.450, 0.38, 0.59 |
| DTC, refbuf white jitter an edge (ps rms, estimate) | 0.40, 0.080 | 0.53, 0.076 |

Until commit cb378f1 the bench stopped at ss, 1.14 V, -40 C in `jitter_budget` with "the BBPD gain did not converge". With the earlier DTC the gain control settled at Kp 1 there, the loop was weak, and the rms at the BBPD input was mostly DCO noise (3.7 of the 4.0 ps). It follows the rms that sets the BBPD gain at about the 0.65th power. The solve took the geometric mean of its guess and the result at each step, which closed only about 17 % of the remaining gap, so 60 steps did not reach the tolerance of 1e-6. `jitter_budget` now brackets the fixed point by doubling or halving from 1 ps and bisects in log sigma, and it rejects any gain at which the linearised loop is unstable. Where there is no fixed point it says so: the rms at the input stays above or below the rms that sets the gain over 1 fs to 10 ns, or the loop turns unstable first. Where the old solve converged, the new one agrees with it to 1e-7.

## Planted capacitor swap

tests/faults/dtc_capacitor_swap.patch connects the c5 capacitor of stage L and the c6 capacitor of stage D2 to each other's bit drivers. The bit weights follow the capacitors, so bit 5 weighs about twice its value and bit 6 about half, while the LMS can only trim the DTC's gain. The [[fault]] entry dtc_capacitor_swap applies it to a copy in every sign-off and expects the dtc_inl row to fail. The INL below comes from that fault check in the sign-off run of commit 711630f, and the rest from the model bench on a patched copy of that commit (`signoff sim signoff/hemclock.toml model --corner C`, 2026-12-25). Both benches missed their rows at every corner:

| figure, patched copy | tt | slow | fast |
|---|---|---|---|
| DTC INL (ps), dtc bench | 15.0 | 16.1 | 13.6 |
| spur (dBc, model) | -19.4 at 25.9995 | -18.6 at 25.0005 | -20.9 at 25.0005 |
| bit 5, bit 6 weight (ps), weight run | 29.8, 15.3 | 32.3, 16.5 | 27.4, 14.2 |

The model bench also missed its bandwidth and peaking rows at every corner and its jitter row at tt and fast.

## Problems met

- The sum of single-bit weights misses code 96 by 0.36 ps at tt, because c5 and c6 share stage D2. A pair term fitted on code 96 made code 2047 miss by 0.41 ps instead, so the table stays a plain sum and the worst check is printed.
- A 20 ps time step moved every delay by about 4 ps and scattered the small bits, so the weight run keeps the loop's 6 ps step.
- Holding a node with a behavioural current source made the operating point need gmin stepping, and a hold without good starting guesses found a solution at 3.1 V. The hold is now a linear G source, and each noise deck is given the run's own node voltages before and after the edge.
- Those node voltages are written as `.ic` lines, which ngspice applies only to a transient, so the `op` of every held point starts without them. At the three corners every point still converged on its target. At ss, 1.14 V, -40 C the first point of the V stage's follower output (held at 0.034 V) came out at 2.16 V, and the op at 0.479 V then failed after gmin stepping, source stepping and the transient op. With the same deck's guesses written as `.nodeset`, all four points converged on their targets at once (0.6 CPU seconds against 38 for a single failed op). The bench now gives its guesses as `.nodeset`. At tt the DTC's white jitter estimate then fell from 0.90 to 0.59 ps an edge (`signoff sim signoff/hemclock.toml model --corner tt`, 2026-12-22, before and after), so some held points of the earlier runs had settled away from their targets without failing. At ss, 1.14 V, -40 C the bench with `.nodeset` got through the block measurements and then stopped in `jitter_budget` with "the BBPD gain did not converge", as the scratch copy did.
- At slow the block measurements take 3.2 CPU minutes against 2.5, mostly the weight run and gmin stepping in the noise decks.
