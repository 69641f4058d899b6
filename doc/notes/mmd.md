# Multi-modulus divider and re-timer

The divider takes CKV from the clock buffer and gives FB to the BBPD and the logic. Four cascaded DIV2/3 cells divide by N = 16 + P, with P<3:0> from the MASH, and a re-timer resamples the divider's end-of-cycle pulse with CKV, so FB's rising edge carries only the DCO's own jitter. The re-timer then clears FB near half the period, at an instant that it picks from the modulus group, so FB stays near 50 % duty for every N. This is the duty-cycle extension re-timer of "A 5-GHz Multi-Modulus Divider with Duty Cycle Extension Re-Timer on 65-nm CMOS Technology" (Moon and Lee, Sections II.A and II.B), redone for a 3.2 GHz input and the slower devices of SG13G2.

| file | subcircuit | devices |
|---|---|---|
| spice/mmd.sp | mmd: the four cells, the re-timer and a kit inverter for restart | 2 (kit inverter) |
| spice/div23_tspc.sp | first cell, two TSPC flip-flops and a local fo inverter | 33 |
| spice/div23.sp | cells 2 and 3, TSPC latches and a TSPC flip-flop | 33 each |
| spice/div23_static.sp | cell 4, static transmission-gate latches | 50 |
| spice/retimer.sp | sampler, hold latch, output flip-flop, select latches and reset decode | 77 |

That is 228 transistors in all. Each cell is drawn by its own script in layout/ and simulated from its extracted layout, and spice/mmd.sp adds an estimated wire load on the nets between the drawn cells until the divider is drawn as one (design review R21).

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

A word that the logic registers on FB rising k sets the length of FB cycle k + 1, from FB edge k + 1 to k + 2. Each cell reads its P bit near the end of the division cycle, before the re-timer has raised FB, so the word loaded by FB edge k arrives too late for cycle k. The first cell reads p0 on the CKV edge one period before the edge that launches FB, cells 2, 3 and 4 read about 2.1, 2.7 and 4.3 periods before it, and the re-timer takes g0, g1 and p1 while to_rt is high, which ends at the same time as the first cell's read. The word must therefore be stable from the FB edge that loads it until about a CKV period before the next FB edge, which the logic's FB-clocked register gives with a wide margin. Before the first FB edge after restart, P must already hold the first modulus.

FB crosses half supply about 150 ps after the CKV edge that launches it at slow and 3.2 GHz. After restart falls, the first FB edge comes 18 CKV cycles later (17.9 to 18.3 measured over the corners, see Results). The fraction depends on where restart falls within a CKV period, so a release on a reference edge can shift the first FB edge by up to one CKV period.

## Cells

The first cell has two TSPC flip-flops on the rising CKV edge. The modulus flip-flop registers t = fo and mi, where mi is the second cell's modulus output, and t is the divider's early output to_rt. The prescaler flip-flop makes next fo = not fo and not (p0 and t), so it divides by 2, and by 3 once per division cycle when p0 is set. Restart discharges the prescaler's precharged node on every CKV high phase, so fo parks low while CKV keeps running.

The fastest count is set by two loops of this cell. In the modulus flip-flop, x1 must rise in the CKV low phase that follows fo falling, so the cell feeds x1's stage from its own small inverter (fol) rather than from fo, which also clocks the second cell and the re-timer. The clocked pull-up of x1 is 3 um. In the prescaler, fob must fall while CKV is high and x must rise while it is low, and y must be fully precharged in between, or fob fights its pull-up and sits near 0.3 V. Every size that these loops set is explained beside its device.

Cells 2 and 3 are the usual DIV2/3 cell: a modulus latch open while their clock is low, a swallow latch open while it is high, and a TSPC flip-flop for the prescaler. In every stack the net that must not move sits at the bottom, because a floating latch output otherwise loses half its swing to the gate charge of the stack below it. Cell 4 runs at an eighth of CKV or less and uses static latches with weak keepers. During restart the clocks of cells 2 to 4 stop low and small devices hold fo and sw low.

## Re-timer

The sampler is a TSPC flip-flop on CKV rising that takes to_rt one full period after it moves. Its output pulse sets the hold latch, and the output flip-flop takes the hold latch on the next CKV rising edge, so FB rises two CKV edges after to_rt. FB is the NOR of the output flip-flop (q7) and the clear, so the clear pulls FB low at once. The cleared hold latch then holds q7 high until the next set, and the clear pulse can be short. In the q7 pull-down the clock device sits next to q7, because the devices below it (y7 and hold) settle a period earlier and leave their nodes at ground, and only q7 has to move when CKV rises.

The clear fires when out1 (the first cell's fo) falls, at one of two instants in the middle of the division cycle. A small TSPC flip-flop on out1 rising (the arm) takes out3 alone in the early mode, or out3 with out2b in the late mode, and the clear stack fires when out1b rises while the arm is set and out4 is high. On out4..out2 the early arm first catches the state 011 that comes just before 110, and the late arm catches 110 itself, one out1 period later. The early clear therefore comes 14 CKV cycles before the end of the division cycle and the late one 12. The match sits in the arm's first stage, so the arm is set a few gates after out1 rises, half an out1 period before the clear. out4 rises about half a CKV period before out1b at slow and 3.28 GHz, so the clear starts on out1b itself. Both instants are timed by out1, one gate after CKV, and not by the slow ripple through cells 3 and 4.

The states that the arm takes also occur earlier in the cycle while out4 is still low (011 and 010), and out4 in the clear stack keeps them from firing. In the early mode the arm is set again on 110, so if out4 comes too late for the first out1b window, as it does at slow above about 3.8 GHz, the next window clears FB at the late instant. When the first window has already cleared FB, that second pulse finds the hold latch cleared and changes nothing.

The mode follows the group and p1:

| N | g1 g0 | p1 | clear | FB high, CKV cycles |
|---|---|---|---|---|
| 16 to 23 | 00 | any | late | N - 12 |
| 24, 25 | 01 | 0 | late | N - 12 |
| 26, 27 | 01 | 1 | early | N - 14 |
| 28 to 31 | 11 | any | early | N - 14 |

For example, N = 23 gives 11 cycles plus the gate delays and N = 26 gives 12 cycles, and over N 23 to 28 the duty stays within 47.6 to 53.6 % at tt over eight mismatch samples. N 16 to 22 never occur in the loop. With the earlier decode their duty fell to 25 % at N = 16, and no bench has run them with the present arm.

Out of group 01 we split on p1 because one fixed instant cannot cover four moduli within 45 to 55 %. The Gray group and p1 are held in latches that close a CKV period before FB rises, so the word that FB loads next can never switch the decode while it is acting.

## Benches

### mmd

The mmd bench (benches/mmd.sp, figures from benches/mmd_measure.py) runs the modulus order 25 23 24 27 28 27 24 23 26 at 3.12 GHz and then again at 3.28 GHz, in one transient. That covers N 23 to 28, the group steps 23 to 24, 24 to 23, 27 to 28 and 28 to 27, and 24 to 27 both ways, all of them steps that the MASH can make, at both frequencies. Nine cycles is the shortest order that holds all six steps and all six moduli.

CKV comes from two pulse sources in series behind an inv_2 and inv_8 pair. The first gives 251 periods at 3.12 GHz and the second starts at 3.28 GHz where the first stops. Restart is released at 2.1 ns, between CKV edges 6 and 7, so edge 24 launches the first FB edge and edge 251 launches the tenth, and the step falls exactly between the two halves. Each word reaches P and g through a kit inverter 2.25 CKV periods after the edge that launches the FB edge ahead of its cycle, so the cells read it in the last CKV periods of the cycle before, as they read the logic's register. FB drives 15 fF for the BBPD, the logic's bridge and wire.

The post script checks that the pins carried the announced order, counts CKV edges in every FB cycle against the word loaded one FB edge earlier, and finds every read instant. It then finds the CKV frequency step from the data and stops if it does not fall on an FB launch edge. Each FB cycle is put with 3.12 or 3.28 GHz by its mean CKV period, and the script stops unless every modulus and every one of the six steps appears at both.

| figure | meaning |
|---|---|
| duty_min_pct, duty_max_pct | lowest and highest FB duty over every FB cycle of the run (rows duty_low and duty_high) |
| duty_min_3p12_pct and so on | the same at each frequency alone |
| count_errors | FB cycles whose CKV count is not the word loaded for them |
| read_clear_ps | closest approach of any P or select read to an FB rising edge |
| restart_cycles | CKV cycles from restart falling to the first FB edge |

The deck runs with trap, KLU and a 50 ps ceiling on the step. The pulse edges are breakpoints, so the simulator still takes short steps at every CKV edge. A sine source of stepped frequency has no breakpoints and needed 4400 time points instead of 11 500, but it miscounted at slow with a 50 ps and with a 20 ps ceiling (see mmd_failures.md).

### first_cell

The first_cell bench (benches/first_cell.sp, figures from benches/first_cell.py) drives the first cell through an inv_4 and inv_8 pair, the kit inverters nearest the clock buffer's last two stages, with a CKV chirp from 2.8 to 5.6 GHz over 80 ns. The second cell sits on fo and always swallows, so its modulus output asks the first cell for a third CKV period once in every fo2 cycle, as it does in the divider. The pair counts 4 with P low in the first chirp and 5 with P high in the second. The re-timer loads mo, fo and fob, with the estimated wire between the cells. Every cell of this bench is extracted. Each fo2 cycle's count is its length in CKV periods, since counting CKV edges between fo2 edges adds one wherever fo2's delay grows past a whole period.

| figure | meaning |
|---|---|
| fmax_by4_ghz, fmax_by5_ghz | highest CKV frequency before the first wrong count, with P low and high |
| fmax_ghz | the lower of the two (row first_cell_fmax) |

### retimer

The retimer bench (benches/retimer.py, a command bench) runs three decks, with CKV behind an inv_4 and inv_8 pair. Two run the project's loop logic in d_cosim from the Icarus image that `make logic` builds, with the loop frozen and the logic clocked by this divider's FB, so P and g are the MASH's own streams: 24.96 with CKV at 3.12 GHz, and 26.24 at 3.28 GHz, for eight FB cycles each. Icarus can host only one simulation in an ngspice process, so each word needs its own deck. Over eight cycles these streams take only N 24 to 27, so the third deck sweeps CKV as a linear chirp from 3.3 to 4.5 GHz over 24 FB cycles with the moduli 23 25 27 28 26 24 in turn. Each word reaches the pins two CKV periods after the FB edge that would register it, and every step of that order is one the MASH can make, with one group bit changing at a time.

An FB edge is on the right CKV edge when it comes on the second CKV edge after to_rt rises, as it does at every corner below the limit. Judged from to_rt, the re-timer's figure does not move with the first cell's count.

| figure | meaning |
|---|---|
| stream_errors | FB cycles of both streams that count other than their word, or whose FB edge misses its CKV edge (row stream_errors) |
| count_errors, placement_errors | the two parts of stream_errors |
| sampler_slack_ps, sampler_slack_pct | time from the sampler's first stage taking to_rt to the CKV edge that samples it, worst cycle, and as a share of the CKV period |
| path_slack_ps, path_slack_pct | the same for the output flip-flop taking the hold latch, which ends the path through the sampler, the hold latch and the output flip-flop |
| fmax_ghz | lowest over N 23 to 28 of the highest chirp frequency at which an FB edge of that N came on its CKV edge, below the first that did not (row retimer_fmax; 0 if an N never did) |
| count_fmax_ghz | highest chirp frequency up to which every FB cycle counted right |
| count_fmax_every_n_ghz | the same as fmax_ghz for the counts |

The slack figures stop at the first stage of each flip-flop. They leave out the rest of its setup time, about one gate, so they read high by that much. Each N comes up once in six cycles of the chirp, which rises by 0.05 GHz a cycle, so fmax_ghz reads up to 0.3 GHz below the first misplaced edge. A chirp to 5.2 GHz over the same 24 cycles put that step at 0.5 GHz, and at slow it read 3.55 GHz while every edge came on time up to 3.95 GHz.

### duty

The duty bench (benches/duty.py) runs the re-timer bench's sweep deck at a fixed 3.28 GHz with the moduli 23 25 27 28 26 24 23, nominal devices. Each modulus has its own FB high time, so the distance of the duty from one half at each modulus shows a group decoded from the wrong bits, which moves one or two moduli by two CKV periods (about 8 % of duty) and stays inside the 40 to 60 % rows.

| figure | meaning |
|---|---|
| duty_nN_pct | the duty at modulus N |
| duty_offset_pct | the largest distance from 50 % over N 23 to 28 (row duty_offset) |

## Results

These come from the whole `.ci/run` on a clean clone of commit 4224c3d (2026-12-26): the divider benches from its `signoff run signoff/hemclock_divider.toml` (SIGNOFF PASS with both faults caught), with all four cells extracted, and the mmd rows from its `signoff run signoff/hemclock.toml`. They hold over 8 mismatch samples at each corner, and the table gives the range over the samples. The other benches run without mismatch.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| mmd.duty_min_pct | 47.56 to 47.65 | 47.97 to 48.08 | 47.15 to 47.24 | 40 or more |
| mmd.duty_max_pct | 53.51 to 53.58 | 53.91 to 54.03 | 53.10 to 53.18 | 60 or less |
| first_cell.fmax_ghz | 5.56 | 4.13 | 5.56 | 3.6 or more |
| retimer.fmax_ghz | 4.23 | 3.70 | 4.23 | 3.6 or more |
| retimer.count_fmax_ghz | 4.47 | 3.94 | 4.47 | |
| retimer.stream_errors | 0 | 0 | 0 | 0 |
| retimer.sampler_slack_ps, pct | 193.9, 63.3 | 151.9, 49.8 | 222.9, 73.0 | |
| retimer.path_slack_ps, pct | 163.2, 53.6 | 102.4, 33.6 | 203.2, 66.6 | |
| duty.duty_offset_pct | 3.50 | 4.04 | 3.09 | 6 or less |

The retimer's fmax_ghz at tt and fast is the last right cycle of the top N in the chirp, which ends at 4.5 GHz, so
it is a floor. The first cell's figure at tt and fast is the end of its chirp (5.6 GHz) for the same reason.

At slow the re-timer is the tighter of the two. Its sampler keeps 50 % of a period and the path through the output flip-flop 34 % at
3.28 GHz, and the chirp kept every FB edge on its CKV edge up to about 3.9 GHz. Since the early clear is taken from the arm, every slow mismatch sample clears FB in the first out1b window, and duty_max is set by N = 25 in the late mode. The third device in the clear stack moved the late-mode duty up by about 0.1 % against the sign-off run of commit ec78ef7, and the early-mode duty down by about 1.5 % at slow, because the clear no longer waits for the match.

## Crossings

Each divider bench was run once outside CI at the two crossings that the corners leave out, with the drawn first cell and re-timer extracted and the second and last cells on their schematics (`make divider-crossings`, or `signoff sim` with `--at` as in that target, 2026-12-22, on commit 1657cac with the retimer bench's fix of the next commit). Every figure holds its row.

| figure | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C | row |
|---|---|---|---|
| first_cell.fmax_ghz | 4.00 | 5.56 (end of the chirp) | 3.6 or more |
| retimer.fmax_ghz | 3.74 | 4.23 | 3.6 or more |
| retimer.stream_errors | 0 | 0 | 0 |
| retimer.sampler_slack_ps, pct | 139.8, 45.7 | 207.7, 68.0 | |
| retimer.path_slack_ps, pct | 113.7, 37.2 | 191.4, 62.7 | |
| duty.duty_offset_pct | 3.79 | 3.25 | 6 or less |
| mmd.duty_min_pct, duty_max_pct (no mismatch) | 48.20, 53.76 | 47.39, 53.34 | 40 to 60 |
| mmd.count_errors | 0 | 0 | |

The mmd deck first stopped at ss and -40 C with no operating point, NaN on every node even after gmin and source stepping. The cells' held nodes have almost no leakage there. With `rshunt=1e12` (1 Tohm from every node) the operating point converges, and the deck keeps that option at every corner. The retimer bench first stopped at the same crossing on an FB edge with no to_rt edge in its cycle, far above the limit in the chirp. It now counts such an edge as misplaced.

## Time step and CPU time of the mmd bench

The deck was cut from two transients at a 6 ps step ceiling to one transient at 50 ps with KLU. The table compares the two decks on the cells of commit a614784 with no mismatch (`signoff sim signoff/hemclock.toml mmd --corner C --samples 0`, 2026-12-22). The duty moved by at most 0.10 % of an FB period, against the 0.3 % allowed.

| corner | two transients, 6 ps: duty min, max (%) | CPU (min) | one transient, 50 ps, KLU: duty min, max (%) | CPU (min) | shift (points of duty) |
|---|---|---|---|---|---|
| tt | 47.13, 53.02 | 3.7 | 47.23, 53.11 | 1.4 | +0.10, +0.09 |
| slow | 48.30, 53.48 | 4.1 | 48.36, 53.52 | 1.3 | +0.06, +0.04 |
| fast | 46.88, 52.78 | 4.3 | 46.93, 52.84 | 1.8 | +0.05, +0.06 |

Part of the shift comes from the restart release, which moved from 2.0 to 2.1 ns. With a 20 ps ceiling the slow corner read 48.34 and 53.53 at 2.0 CPU minutes, so 50 ps costs no accuracy that matters here.

With the new cells, the 8 mismatch samples took 14.3 CPU minutes at tt (run with -j 2 on a loaded machine), 10.1 at slow and 12.7 at fast, that is 1.3 to 1.8 minutes a sample against 3.3 to 4.0 before, and 37 CPU minutes for the 24 runs of CI against 89. That is still over the plan's 1 minute. Most of the cost is the 11 500 time points that the CKV edges force and the 132 devices of the kit latches and inverters that load P. The mmd_stream bench took 5.0, 4.3 and 4.8 CPU minutes at tt, slow and fast. Without the kit latches that loaded P, a nominal run at tt took 0.9 CPU minutes against 1.5 with them (`signoff sim signoff/hemclock.toml mmd --corner tt --schematic --samples 0`, 2026-12-22), with the duty within 0.02 % of an FB period. The retimer bench (then mmd_stream) took 4.3 CPU minutes at tt at a 6 ps step ceiling and 2.9 at 20 ps, with its slack figures within 0.5 ps.
