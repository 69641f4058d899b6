# Model bench

The model bench (`python3 benches/model_bench.py`, bench `model`) measures the refbuf, DTC and BBPD at its corner (benches/block_noise.py), calls the DCO bench's `measure_dco`, saves the parameter set as model_parameters.json in the run folder and runs the loop model. It prints the row figures first, then every model figure and parameter.

The DTC table comes from one transient through refbuf and DTC, with a new code every reference cycle: code 0, each bit alone, then 96, 1365, 682 and 2047 as checks of the sum. The refbuf and DTC random jitter is an estimate from simulated sensitivities and device noise: .noise at bias points along the full-scale edge of every node, each node held by a DC-only current hold, accumulated over the edge and divided by the slope there. The BBPD offset comes from a bisection on the bbpd bench's deck, its window from resolution time against skew, and its noise from .noise at the balanced input.

## Results

`signoff sim signoff/hemclock.toml model --corner C`, schematic, 2026-12-22.

| figure | tt | slow |
|---|---|---|
| jitter (ps rms, model) | 0.860 | 0.908 |
| spur (dBc, model) | -46.0 | -54.8 |
| bandwidth (MHz, model) | 10.1 (missed) | 7.62 (missed) |
| peaking (dB, model) | 3.48 (missed) | 2.60 (missed) |
| cold start | 1 of 240 runs never locked, no figure | 4 of 240 never locked, no figure |
| DTC LSB (ps), INL (ps), worst check of the sum (ps) | 0.511, 0.73, 0.36 | 0.735, 0.75, 0.57 |
| DTC, refbuf white jitter an edge (ps rms, estimate) | 0.90, 0.063 | 1.06, 0.108 |
| BBPD offset (ps), noise (ps rms, estimate) | +2.56, 0.058 | -1.55, 0.151 |
| CPU: blocks, DCO, whole bench (min) | 2.58, 2.60, 5.70 | 3.15, 2.55, 6.15 |

The fast corner, the planted capacitor swap and the two DTC crossings have not been run yet.

## Problems met

- The sum of single-bit weights misses code 96 by 0.36 ps at tt, because c5 and c6 share stage D2. A pair term fitted on code 96 made code 2047 miss by 0.41 ps instead, so the table stays a plain sum and the worst check is printed.
- A 20 ps time step moved every delay by about 4 ps and scattered the small bits, so the weight run keeps the loop's 6 ps step.
- Holding a node with a behavioural current source made the operating point need gmin stepping, and a hold without good starting guesses found a solution at 3.1 V. The hold is now a linear G source, and each noise deck starts from the run's own node voltages before and after the edge.
- At slow the block measurements take 3.2 CPU minutes against 2.5, mostly the weight run and gmin stepping in the noise decks.
