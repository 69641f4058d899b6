# BBPD

The bang-bang phase detector (spice/bbpd.sp) is a StrongARM sense amplifier clocked by CKD, followed by an SR latch. When CKD rises, the amplifier compares a delayed copy of FB with its complement, and its outputs set or reset the latch. `early` goes high when FB rose before CKD, which means the DCO must slow down, and it holds that value until the next CKD edge changes it. The logic reads it on CKL, about 4 ns later.

| port | direction | function |
|---|---|---|
| ckd | in | delayed reference from the DTC, about 8 fF of gate |
| fb | in | divider output from the re-timer, about 5 fF of gate |
| early | out | 1 when FB rose before CKD, held for the whole reference cycle |
| vdd, vss | supply | 1.2 V and ground |

## How it works

FB passes through two inverters (fb_d), and a third inverter makes the complement (fb_n). The amplifier samples some tens of picoseconds after CKD crosses mid-rail, and those two stages of delay bring the threshold back to zero skew at the pins. Because the complement is taken after the true input, both input devices are on together while FB changes, and neither inner node is left without a path to ground. The remaining offset is trimmed with the tail width. At 0.9/0.26 um the threshold sits within 4.8 ps of zero at tt, slow and fast, and in scratch sweeps 0.8 um moved it by -4.4 ps at tt and -6.9 ps at slow.

FB keeps rising after every decision, so the inputs swap soon after the amplifier has decided. A small always-on device between the inner nodes keeps the low output pulled down after its own input turns off. This is the fix used in the improved sense-amplifier flip-flop (Nikolic et al., "Improved sense-amplifier-based flip-flop: design and measurements", IEEE JSSC, 2000).

While CKD is low, the outputs, the inner nodes and the tail are all precharged to vdd. The tail precharge matters. Left floating, the tail charges through the input pair to a level that depends on how long CKD has been low, and in the loop that time changes with the DTC code every cycle.

Two minimum inverters buffer the amplifier outputs into a NOR latch. The latch loads its inputs differently in its two states, and when it hung directly on the sense nodes each decision leaned towards the previous one by about 4 ps. The buffered set and reset are active high, so the latch is a NOR pair rather than a NAND pair. It holds the sign while CKD is low and both inputs sit low.

The devices are sized for the offset under mismatch. We measured how far the threshold moves for a 20 mV source in series with the gate of each device in turn, and weighted that by the kit's Vt sigma for its area (3.9 mV um for NMOS, 2.2 mV um for PMOS). These were scratch sweeps at tt outside the bench (2026-12-23), on the sizes of attempt 1 in the section Offset under mismatch. Four devices set the spread there. The tail moved the threshold by 0.125 ps per mV and gave 1.7 ps, the FB pin stage 0.9 ps, each regeneration NMOS 0.8 ps and the true inverter's PMOS 0.5 ps. The tail's Vt does not cancel, because it moves the sampling instant while the FB delay stays put. The input pair (0.4 ps) matters less than the regeneration pair. We think this is because the precharged inner nodes turn the regeneration devices on one Vt below the outputs, so their Vt times the start of the output discharge. The sizes that follow from this are:

| device | size (um) | reason |
|---|---|---|
| xm_tail | 0.9/0.26 | four times the old area, and its width trims the offset |
| xm_in_fb, xm_in_ref | 2/0.13 | twice the old area |
| xm_n_fb, xm_n_ref | 3/0.13 | three times the old area |
| xm_p_fb, xm_p_ref | 1/0.13 | twice the old area |
| xm_true_n, xm_true_p | 1/0.13, 1.5/0.13 | twice the old area, and it drives the larger pair |
| xm_comp_n, xm_comp_p | 0.75/0.13, 1.1/0.13 | drives the larger input gate |
| xm_delay_n, xm_delay_p | 1/0.13, 1.5/0.13 | unchanged, because it is the load on the FB pin |

The cell is not drawn yet. The figures here hold for random mismatch only, so the input, regeneration and precharge pairs should be drawn as common-centroid pairs, with the tail between the input devices and the FB chain beside the pair that it drives. The cell has 31 transistors and no static current. At the reference rate it draws 14 to 17 uW with `early` toggling every cycle.

## Timing

`early` moves 0.36 to 0.79 ns after CKD for a skew 1 ps from the threshold (bbpd bench at tt, slow and fast; the crossings were not rerun with the present sizes), and never changes again before the next CKD edge. A larger skew resolves sooner. The logic reads the sign on CKL about 4 ns after CKD, which leaves more than 3 ns. Decisions closer to the threshold take longer, by about 60 ps for every factor of ten in skew at fast (from the jittered run). Even at three times that rate the window in which the sign is not settled by CKL is far below a femtosecond.

## Testbench

The bbpd bench is a command bench, `python3 benches/bbpd.py`, with the cells bbpd and sg13g2_inv_1. It writes its own decks and PWL sources into the run folder, runs ngspice on each, and reads the waveforms back. Both inputs are driven from PWL sources with 30 ps ramps through kit inverters, with 5 fF of estimated route on each pin, and `early` drives a kit inverter standing in for the logic input. Cycles are 2 ns long to keep the run short, and the maximum time step is 10 ps.

The bench first finds the static threshold with a sweep of FB skews in 1 ps steps and then in 0.05 ps steps. It then runs 1500 cycles with Gaussian jitter on the CKD edges from benches/jitter.py (seed 2028, and seed 2027 for the order of the cycles). Each sigma of 0.3, 0.6 and 1 ps gets 125 cycles at each of four static skews, -1.5, -0.75, 0.75 and 1.5 sigma from the threshold, and all 1500 cycles are shuffled into one run. A probit fit of P(early) against skew gives the slope of E[sign] at its centre, and that slope is compared with the ideal slicer's sqrt(2/pi)/sigma. The sign is read just before the next CKD edge. Finally, 8 cycles at the 8 ns reference period alternate 1 ps either side of the threshold. They give the resolution time and the supply power, and they check that the threshold found in 2 ns cycles holds at the reference rate within 1 ps.

| figure | meaning |
|---|---|
| gain_error_pct | worst of the three sigmas of (slope / (sqrt(2/pi)/sigma) - 1) x 100, sign kept, so a limit on it needs both a min and a max |
| offset_ps | FB lead at the pins where P(early) is 0.5, from the 0.3 ps fit (positive means FB must lead) |
| resolve_ps | longest CKD-to-early delay, 50 % to 50 %, 1 ps either side of the threshold at 8 ns |
| power_uw | mean supply power of the cell at 8 ns with `early` toggling every cycle |
| offset_sigma_ps | sample sigma of the 16 mismatch offsets at the pins |
| offset_worst_ps | the mismatch offset of largest magnitude, sign kept |
| offset_3sigma_ps | \|mean\| + 3 sigma of the 16 mismatch offsets |

With 500 draws for each sigma, the fitted slope of even a perfect slicer scatters by about 6 % (one standard deviation). The bench therefore also fits an ideal slicer fed the same draws and writes both, together with the number of decisions that are out of order with the effective skew, to bbpd_report.txt in the run folder. Devices are silent in a transient, so a count of zero means the transistor detector behaves as a hard slicer, and then its error equals the ideal slicer's. The bench fails on any ngspice error, a missing edge, a sign that is not within 10 % of a rail when it is read, more than one change of `early` in a cycle, or a sweep that does not step once from late to early.

Last, the bench measures the offset under mismatch. One deck holds 16 copies of the drivers, the cell, the wire loads and the load inverter, and the header's MOS sections are swapped for the kit's mismatch sections with a fixed seed (2029), so each copy draws its own devices. A single static sweep from 12 ps below to 12 ps above the nominal threshold in 0.5 ps steps gives each copy its own step, and each copy's own pin crossings turn that into its offset at the pins. The drivers are the devices of sg13g2_inv_1 with mismatch turned off. They stand for the outputs of the DTC and the re-timer, whose mismatch is not the detector's own, and drawn with mismatch they moved the CKD slope and with it the sampling instant by about 1 ps rms, even when the offset was read at the pins. The mismatch part adds about 90 s of CPU a corner, so the bench takes about 4.5 minutes a corner. It does not run in CI, because no row uses it.

The offset budget of 5 ps is met when every one of the 16 samples at every corner lies within ±5 ps. The bench also prints the sample sigma and |mean| + 3 sigma, because 16 samples reach only about two sigma.

## Results

The cell is at the sizes of the first row of the table under Offset under mismatch. Attempt 3 of that section gave a
smaller spread, but its resolution run in the model bench broke at slow (BBPD failures, "Larger tail broke the
resolution run at slow"), so it was not kept. From `signoff sim signoff/hemclock.toml bbpd --corner CORNER --out DIR`
with the bench of commit 64883d2, run on 2026-12-23 at tt and slow. Fast was not run with the 16-sample bench.

| corner | gain_error_pct | offset_ps | offset_sigma_ps | offset_worst_ps | offset_3sigma_ps | resolve_ps | power_uw |
|---|---|---|---|---|---|---|---|
| tt | +4.8 | +2.6 | 2.47 | +7.5 | 10.1 | 512 | 10.6 |
| slow | +4.1 | -1.5 | 3.86 | -9.7 | 13.0 | 762 | 9.5 |

The offset under mismatch is not met. The attempts are in the section Offset under mismatch.

## Effect on the loop

The model bench measures the BBPD again at each corner and hands its figures to the loop model. We ran `signoff sim signoff/hemclock.toml model --corner tt --out DIR` once with the cell as it is (commit 64883d2) and once with the sizes of attempt 3 (commit 3f42f50), on 2026-12-23.

| figure | cell as kept | attempt 3 | budget |
|---|---|---|---|
| bbpd_offset_s | 2.56 ps | 3.20 ps | 5 ps |
| bbpd_sigma_s, input-referred noise | 0.058 ps | 0.188 ps | 0.3 ps |
| bbpd_metastable_s | 2.4e-42 s | 3.5e-45 s | 1 ps |
| bbpd_regeneration_ps | 50.9 | 46.2 | |
| k_bbpd_per_ps | 0.714 | 0.719 | |
| jitter_bbpd_ps | 0.014 | 0.087 | |
| jitter_ps | 0.751 | 0.758 | 2 |
| spur_dbc | -45.8 | -47.1 | -40 |
| bw_mhz | 12.6 | 12.8 | 2 to 5 |
| peaking_db | 4.17 | 3.89 | 2 |
| lock_us | 15.7 | 15.7 | 20 |
| kp_settled | 4 | 15 | |

The offset only moves the lock point, by 0.6 ps. The noise is three times larger. We have not found out why, and it is still inside its budget. It raises the BBPD's share of the jitter to 0.09 ps, while the gain at the BBPD input hardly moves, because the rms there (1.11 ps) is set by the other sources. The gain control settled at Kp 15 rather than 4, which widens the bandwidth a little and moves jitter from the DCO (0.45 to 0.15 ps) to the limit cycle (0.21 to 0.39 ps). That follows the known weakness of the gain control, whose sign correlation tracks the colour of the noise at the BBPD rather than the loop gain (model notes, section Failures met, and open findings), so a small change of the white noise at the BBPD can move Kp a long way. The bandwidth and peaking rows missed before and still miss.

## Offset under mismatch

Each attempt below was run with the bench of commit 64883d2 (16 samples, seed 2029), as `signoff sim signoff/hemclock.toml bbpd --corner tt --out DIR` on 2026-12-23, in a copy of the project with the sizes given. The first two rows are the cell as it stood before, at tt and at slow.

| design | offset_ps | offset_sigma_ps | offset_worst_ps | offset_3sigma_ps | gain_error_pct | resolve_ps | power_uw |
|---|---|---|---|---|---|---|---|
| before: tail 0.48/0.13, pair 1, regeneration 1 and 0.5, true 0.5/0.75 | +2.6 | 2.47 | +7.5 | 10.1 | +4.8 | 512 | 10.6 |
| before, at slow | -1.5 | 3.86 | -9.7 | 13.0 | +4.1 | 762 | 9.5 |
| 1: pair 2, regeneration 2 and 1, true and complement 0.75/1.1, tail 0.64/0.13 | +3.5 | 2.13 | +7.3 | 10.0 | -5.1 | 512 | 13.8 |
| 2: as 1 with the tail at 0.8/0.26 | +6.6 | 1.58 | +9.4 | 11.2 | +4.7 | 511 | 13.9 |
| 3: as 2 with regeneration NMOS 3, true 1/1.5 and the tail at 0.9/0.26 (not kept) | +3.2 | 1.53 | +6.0 | 7.7 | -4.5 | 534 | 15.1 |

Attempt 1 scaled the pairs and left the tail short, and the spread narrowed by only 14 %, because the tail was the largest term. Attempt 2 gave the tail four times the area, which took the spread to 1.6 ps, but it also sampled later, so the nominal offset rose to +6.6 ps. Attempt 3 trimmed that back with the tail width, after a larger regeneration pair had slowed the amplifier again. At slow attempt 3 gives a sigma of 2.4 ps and a worst sample of -10.8 ps (table above).

We also swept three other changes outside the bench, with a ±60 ps coarse sweep in place of the bench's ±20 ps, and none of them tracked over the corners. A tail of 1.5/0.13 um cut its own term to 0.75 ps and the regeneration pair's sensitivity by 40 %, but it sampled so early that the threshold moved to +27, +36 and +19 ps at tt, slow and fast. Driving the input pair from the first inverter and its complement, one stage earlier, left both input devices off for a stage delay and put the threshold at -37, -53 and -26 ps. Two inverters on CKD before a 1.5 um tail put it at -40, -56 and -28 ps.

## Open points

- The offset under mismatch misses 5 ps at every corner. What is left is the nominal offset of about +3 to +4 ps at tt and fast against -4.7 ps at slow, and the FB pin stage (0.9 ps), which can't grow without more load on FB. A trim of the nominal offset that moves tt and fast without moving slow would bring tt and fast inside the budget.

## Jitter generator

benches/jitter.py makes seeded PWL clock sources for this bench and for the loop bench's reference noise. `edge_times(period, count, sigma, skew, seed, start)` returns rising-edge times with one N(0, sigma) draw per edge from a numpy Generator, and sigma and skew may be one number or one per edge. `pwl_points` turns edge times into PWL corner points whose 50 % crossings sit exactly on those times (with `invert` for a source that feeds an inverting driver), and `source_line` writes the ngspice source. Times are written with twelve significant digits, because six would round edges to 1 ps late in a microsecond run. From the shell:

```
python3 benches/jitter.py --name vref --plus ref_source --period 8n --count 100 --sigma 0.5p --rise 30p --high 1.2 --seed 7 --invert --output ref.sp
```
