# BBPD

The bang-bang phase detector (spice/bbpd.sp) is a StrongARM sense amplifier clocked by CKD, followed by an SR latch. When CKD rises, the amplifier compares a delayed copy of FB with its complement, and its outputs set or reset the latch. `early` goes high when FB rose before CKD, which means the DCO must slow down, and it holds that value until the next CKD edge changes it. The logic reads it on CKL, about 4 ns later.

| port | direction | function |
|---|---|---|
| ckd | in | delayed reference from the DTC, about 5 fF of gate |
| fb | in | divider output from the re-timer, about 5 fF of gate |
| early | out | 1 when FB rose before CKD, held for the whole reference cycle |
| vdd, vss | supply | 1.2 V and ground |

## How it works

FB passes through two inverters (fb_d), and a third inverter makes the complement (fb_n). The amplifier samples some tens of picoseconds after CKD crosses mid-rail, and those two stages of delay bring the threshold back to zero skew at the pins. Because the complement is taken after the true input, both input devices are on together while FB changes, and neither inner node is left without a path to ground. The remaining offset is trimmed with the tail width: 0.48 um puts the threshold within 2.6 ps of zero at tt, slow and fast, and 0.45 or 0.5 um moves it by 2 to 4 ps.

FB keeps rising after every decision, so the inputs swap soon after the amplifier has decided. A small always-on device between the inner nodes keeps the low output pulled down after its own input turns off. This is the fix used in the improved sense-amplifier flip-flop (Nikolic et al., "Improved sense-amplifier-based flip-flop: design and measurements", IEEE JSSC, 2000).

While CKD is low, the outputs, the inner nodes and the tail are all precharged to vdd. The tail precharge matters. Left floating, the tail charges through the input pair to a level that depends on how long CKD has been low, and in the loop that time changes with the DTC code every cycle.

Two minimum inverters buffer the amplifier outputs into a NOR latch. The latch loads its inputs differently in its two states, and when it hung directly on the sense nodes each decision leaned towards the previous one by about 4 ps. The buffered set and reset are active high, so the latch is a NOR pair rather than a NAND pair. It holds the sign while CKD is low and both inputs sit low.

The cell has 31 transistors and no static current. At the reference rate it draws about 11 uW with `early` toggling every cycle.

## Timing

`early` moves 0.36 to 0.76 ns after CKD for a skew 1 ps from the threshold (0.85 ns at ss, 1.14 V and -40 C), and never changes again before the next CKD edge. A larger skew resolves sooner. The logic reads the sign on CKL about 4 ns after CKD, so even the slow-cold case leaves more than 3 ns. Decisions closer to the threshold take longer, by about 60 ps for every factor of ten in skew at fast (from the jittered run). Even at three times that rate the window in which the sign is not settled by CKL is far below a femtosecond.

## Testbench

The bbpd bench is a command bench, `python3 benches/bbpd.py`, with the cells bbpd and sg13g2_inv_1. It writes its own decks and PWL sources into the run folder, runs ngspice on each, and reads the waveforms back. Both inputs are driven from PWL sources with 30 ps ramps through kit inverters, with 5 fF of estimated route on each pin, and `early` drives a kit inverter standing in for the logic input. Cycles are 2 ns long to keep the run short, and the maximum time step is 10 ps.

The bench first finds the static threshold with a sweep of FB skews in 1 ps steps and then in 0.05 ps steps. It then runs 1500 cycles with Gaussian jitter on the CKD edges from benches/jitter.py (seed 2028, and seed 2027 for the order of the cycles). Each sigma of 0.3, 0.6 and 1 ps gets 125 cycles at each of four static skews, -1.5, -0.75, 0.75 and 1.5 sigma from the threshold, and all 1500 cycles are shuffled into one run. A probit fit of P(early) against skew gives the slope of E[sign] at its centre, and that slope is compared with the ideal slicer's sqrt(2/pi)/sigma. The sign is read just before the next CKD edge. Finally, 8 cycles at the 8 ns reference period alternate 1 ps either side of the threshold. They give the resolution time and the supply power, and they check that the threshold found in 2 ns cycles holds at the reference rate within 1 ps.

| figure | meaning |
|---|---|
| gain_error_pct | worst of the three sigmas of (slope / (sqrt(2/pi)/sigma) - 1) x 100, sign kept, so a limit on it needs both a min and a max |
| offset_ps | FB lead at the pins where P(early) is 0.5, from the 0.3 ps fit (positive means FB must lead) |
| resolve_ps | longest CKD-to-early delay, 50 % to 50 %, 1 ps either side of the threshold at 8 ns |
| power_uw | mean supply power of the cell at 8 ns with `early` toggling every cycle |

With 500 draws for each sigma, the fitted slope of even a perfect slicer scatters by about 6 % (one standard deviation). The bench therefore also fits an ideal slicer fed the same draws and writes both, together with the number of decisions that are out of order with the effective skew, to bbpd_report.txt in the run folder. Devices are silent in a transient, so a count of zero means the transistor detector behaves as a hard slicer, and then its error equals the ideal slicer's. The bench fails on any ngspice error, a missing edge, a sign that is not within 10 % of a rail when it is read, more than one change of `early` in a cycle, or a sweep that does not step once from late to early.

## Results

From `signoff sim signoff/hemclock.toml bbpd --corner CORNER`, run on 2026-12-22.

| corner | gain_error_pct | offset_ps | resolve_ps | power_uw | out of order | CPU |
|---|---|---|---|---|---|---|
| tt | +4.8 | +2.6 | 512 | 10.6 | 5 of 1500 | 155 s |
| slow | +4.1 | -1.5 | 762 | 9.5 | 1 of 1500 | 177 s |
| fast | +5.4 | +1.8 | 356 | 11.9 | 0 of 1500 | 171 s |

At every corner the ideal slicer on the same draws gives the same errors within 0.6 %, so what remains is the scatter of the draws and not the detector.

The sweeps and the resolution run were also repeated outside the bench, on 2026-12-22, at the crossings of the corner ranges and for four mismatch samples at tt (kit mismatch models, seeds 1 to 4).

| case | offset at the pins | resolve_ps |
|---|---|---|
| ss, 1.14 V, -40 C, wcs passives | +1.7 ps | 850 |
| ff, 1.14 V, 125 C, bcs passives | -1.0 ps | 461 |
| tt mismatch, seeds 1 to 4 | -2.5, +6.0, +2.4, -3.0 ps | 509 to 524 |

## Open points

- Under mismatch the offset spreads by about 4 ps (one standard deviation from four samples), so one sample in four misses the 5 ps target. A tail of four times the area did not narrow it, which points at the FB delay chain and the input pair. A static offset only shifts the lock point, but the larger spread has not been fitted into the model yet.
- The input-referred noise has not been estimated. Devices are silent in a transient, so the bench can't show it, and it needs .noise at the sampling instant.
- The cell has 31 transistors against a budget of about 30.

## Jitter generator

benches/jitter.py makes seeded PWL clock sources for this bench and for the loop bench's reference noise. `edge_times(period, count, sigma, skew, seed, start)` returns rising-edge times with one N(0, sigma) draw per edge from a numpy Generator, and sigma and skew may be one number or one per edge. `pwl_points` turns edge times into PWL corner points whose 50 % crossings sit exactly on those times (with `invert` for a source that feeds an inverting driver), and `source_line` writes the ngspice source. Times are written with twelve significant digits, because six would round edges to 1 ps late in a microsecond run. From the shell:

```
python3 benches/jitter.py --name vref --plus ref_source --period 8n --count 100 --sigma 0.5p --rise 30p --high 1.2 --seed 7 --invert --output ref.sp
```
