# Multi-modulus divider and re-timer

The divider takes CKV from the clock buffer and gives FB to the BBPD and the logic. Four cascaded DIV2/3 cells divide by N = 16 + P, with P<3:0> from the MASH, and a re-timer resamples the divider's end-of-cycle pulse with CKV, so FB's rising edge carries only the DCO's own jitter. The re-timer then clears FB near half the period, at an instant that it picks from the modulus group, so FB stays near 50 % duty for every N. This is the duty-cycle extension re-timer of "A 5-GHz Multi-Modulus Divider with Duty Cycle Extension Re-Timer on 65-nm CMOS Technology" (Moon and Lee, Sections II.A and II.B), redone for a 3.2 GHz input and the slower devices of SG13G2.

| file | subcircuit | devices |
|---|---|---|
| spice/mmd.sp | mmd: the four cells, the re-timer and a kit inverter for restart | 2 (kit inverter) |
| spice/div23_tspc.sp | first cell, two TSPC flip-flops | 31 |
| spice/div23.sp | cells 2 and 3, TSPC latches and a TSPC flip-flop | 33 each |
| spice/div23_static.sp | cell 4, static transmission-gate latches | 50 |
| spice/retimer.sp | sampler, hold latch, output flip-flop, select latches and reset decode | 77 |

That is 226 transistors in all, with an estimated wire load on every internal net of note.

## Ports

| port | direction | function |
|---|---|---|
| ckv | in | DCO clock, rail to rail |
| p0 to p3 | in | P, LSB first, N = 16 + P |
| g0, g1 | in | Gray group: 00 for N 16 to 23, 01 for 24 to 27, 11 for 28 to 31 |
| restart | in | 1 holds the cells and FB low |
| fb | out | divided clock, rising edge on a CKV rising edge |
| vdd, vss | supply | 1.2 V and ground |

## Timing that the logic must meet

A word that the logic registers on FB rising k sets the length of FB cycle k + 1, from FB edge k + 1 to k + 2. Each cell reads its P bit near the end of the division cycle, before the re-timer has raised FB, so the word loaded by FB edge k arrives too late for cycle k. The first cell reads p0 on the CKV edge one period before the edge that launches FB (1.5 CKV periods before FB crosses half supply at tt), cells 2, 3 and 4 read about 2.1, 2.7 and 4.3 periods before it, and the re-timer takes g0, g1 and p1 while to_rt is high, which ends at the same time as the first cell's read. The word must therefore be stable from the FB edge that loads it until about a CKV period before the next FB edge, which the logic's FB-clocked register gives with a wide margin. Before the first FB edge after restart, P must already hold the first modulus.

After restart falls, the first FB edge comes 18 CKV cycles later (18.2 to 18.5 measured over the corners). The fraction depends on where restart falls within a CKV period, so a release on a reference edge can shift the first FB edge by up to one CKV period.

## Cells

The first cell has two TSPC flip-flops on the rising CKV edge. The modulus flip-flop registers t = fo and mi, where mi is the second cell's modulus output, and t is the divider's early output to_rt. The prescaler flip-flop makes next fo = not fo and not (p0 and t), so it divides by 2, and by 3 once per division cycle when p0 is set. Both inputs of the modulus flip-flop settle a full CKV period before the edge that takes them, which is what lets this cell count right at the slow corner, where a kit FO4 inverter takes about 105 ps. Restart discharges the prescaler's precharged node on every CKV high phase, so fo parks low while CKV keeps running.

Cells 2 and 3 are the usual DIV2/3 cell: a modulus latch open while their clock is low, a swallow latch open while it is high, and a TSPC flip-flop for the prescaler. In every stack the net that must not move sits at the bottom, because a floating latch output otherwise loses half its swing to the gate charge of the stack below it. Cell 4 runs at an eighth of CKV or less and uses static latches with weak keepers. During restart the clocks of cells 2 to 4 stop low and small devices hold fo and sw low.

## Re-timer

The sampler is a TSPC flip-flop on CKV rising that takes to_rt one full period after it moves. Its output pulse sets the hold latch, and the output flip-flop takes the hold latch on the next CKV rising edge, so FB rises two CKV edges after to_rt. FB is the NOR of the output flip-flop (q7) and the clear, so the clear pulls FB low at once. The cleared hold latch then holds q7 high until the next set, and the clear pulse can be short.

The clear fires when out1 (the first cell's fo) falls while out4, out3 and out2 show 110, or one out1 period later. The early instant is 14 CKV cycles before the end of the division cycle. For the late one, a small flip-flop on out1 rising takes the same 110 state and fires the clear on the following out1 fall, 12 cycles before the end. Both are timed by out1, one gate after CKV, and not by the slow ripple through cells 3 and 4. The select follows the group and p1:

| N | g1 g0 | p1 | clear | FB high, CKV cycles |
|---|---|---|---|---|
| 16 to 23 | 00 | any | late | N - 12 |
| 24, 25 | 01 | 0 | late | N - 12 |
| 26, 27 | 01 | 1 | early | N - 14 |
| 28 to 31 | 11 | any | early | N - 14 |

For example, N = 23 gives 11 cycles plus the gate delays, about 48.8 % at tt, and N = 26 gives 12 cycles, about 47 %. N 16 to 22 never occur in the loop, and their duty falls to 25 % at N = 16.

Out of group 01 we split on p1 because one fixed instant cannot cover four moduli within 45 to 55 %. The Gray group and p1 are held in latches that close a CKV period before FB rises, so the word that FB loads next can never switch the decode while it is acting.

## Benches

The mmd bench (benches/mmd.sp, figures from benches/mmd_measure.py) runs the modulus order 25 23 24 27 28 27 24 23 26 at 3.12 GHz and again at 3.28 GHz. That covers N 23 to 28, the group steps 23 to 24, 24 to 23, 27 to 28 and 28 to 27, and 24 to 27 both ways, all of them steps that the MASH can make. CKV comes from a pulse source behind an inv_2 and inv_8 pair. The words reach P and g through kit latches that open on FB rising, as the logic's register would load them, and FB drives 15 fF for the BBPD, the logic's bridge and wire. The post script checks that the latches loaded the announced order, counts CKV edges in every FB cycle against the word loaded one FB edge earlier, and finds every read instant.

| figure | meaning |
|---|---|
| duty_min_pct, duty_max_pct | lowest and highest FB duty over every FB cycle of both runs (rows duty_low and duty_high) |
| count_errors | FB cycles whose CKV count is not the word loaded for them |
| read_clear_ps | closest approach of any P or select read to an FB rising edge |
| restart_cycles | CKV cycles from restart falling to the first FB edge |

The mmd_stream bench (benches/mmd_stream.py, a command bench) runs the project's loop logic in d_cosim from the Icarus image that `make logic` builds, with the loop frozen and the logic clocked by this divider's FB, so P and g are the MASH's own streams. Icarus can host only one simulation in an ngspice process, so each frequency word gets its own deck: 24.96 with CKV at 3.12 GHz, and 26.24 at 3.28 GHz. After eight FB cycles of the first stream, the first deck restarts the divider and sweeps CKV as a linear chirp from 2.8 to 5.6 GHz over about 20 FB cycles, limited by that count, with the stream still running.

| figure | meaning |
|---|---|
| count_errors | FB cycles of both streams whose CKV count is not the word loaded for them |
| sampler_slack_ps, sampler_slack_pct | time from the sampler's first stage taking to_rt to the CKV edge that samples it, worst cycle, and as a share of the CKV period |
| path_slack_ps, path_slack_pct | the same for the output flip-flop taking the hold latch, which ends the path through the sampler, the hold latch and the output flip-flop |
| fmax_ghz | highest chirp frequency up to which every FB cycle counted right |

The slack figures stop at the first stage of each flip-flop. They leave out the rest of its setup time, about one gate, so they read high by that much.

## Results

All figures are from the schematic with estimated wire loads, run with `signoff sim` on 2026-12-22. The mmd rows hold over 8 mismatch samples at each corner, and the table gives the range over the samples.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| mmd.duty_min_pct | 47.03 to 47.15 | 48.17 to 48.31 | 46.81 to 46.90 | 40 or more (45 at tt) |
| mmd.duty_max_pct | 52.92 to 53.05 | 53.34 to 53.50 | 52.71 to 52.81 | 60 or less (55 at tt) |
| mmd.count_errors | 0 | 0 | 0 | 0 |
| mmd.read_clear_ps | 330 to 334 | 282 to 297 | 322 to 326 | |
| mmd.restart_cycles | 18.33 to 18.34 | 18.51 to 18.53 | 18.17 to 18.18 | |
| mmd_stream.count_errors | 0 | 0 | 0 | 0 |
| mmd_stream.sampler_slack_ps | 183 | 134 | 215 | |
| mmd_stream.sampler_slack_pct | 59.9 | 43.8 | 70.4 | 40 or more at slow |
| mmd_stream.path_slack_ps | 195 | 148 | 225 | |
| mmd_stream.path_slack_pct | 63.9 | 48.5 | 73.8 | 25 or more at slow |
| mmd_stream.fmax_ghz | 4.58 | 3.39 | 5.52 | 1.25 times the top band: 4.4, 4.1, 4.6 |

The highest good count frequency misses its target at slow. The chirp counts right up to 3.39 GHz there, 1.03 times the slow top band, because the first cell's TSPC stages cannot recharge within the CKV low phase above that (see mmd_failures.md). The loop itself runs at 3.12 to 3.28 GHz, where every corner counts right and keeps the sampler and path slack above.

The mmd bench takes about 200 to 240 s of CPU per sample, over the plan's 1.5 minutes, and mmd_stream about 280 to 300 s per corner, within its 5 minutes.
