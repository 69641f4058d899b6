# Closed loop on transistors

The loop bench (`benches/loop.py`, bench `loop` of `signoff/hemclock.toml`) runs the whole loop in one ngspice
deck: a 125 MHz reference with seeded timing noise behind a kit inverter, refbuf, the DTC, the BBPD, the DCO with
its coil, banks and both buffers (PHY load of 250 fF a side), the divider with the re-timer, and the logic of
`rtl/` in d_cosim. Every logic output reaches its pin through an inverting dac_bridge and a kit sg13g2_inv_1, so
each control net has a real driver. The deck holds about 720 transistors and runs at the plan's 6 ps step with
trap.

## How a run goes

1. Fit at the corner and at the loop's step. Five short DCO transients find the band nearest 3.2 GHz at mid fine
   code, and two more give the fine LSB and the proportional unit. Two refbuf and DTC transients give the DTC LSB,
   from which the DTC gain register is set (DTC LSB per DCO period).
2. Pilot. The whole deck runs with the loop held open (`+hold=1`), no reference noise, for the restart, three
   start-up cycles and four more. It gives the simulator's own cycle-to-cycle FB period spread at fixed codes,
   the phase drift of the preset against the DCO-only fit, the phase at the first compared edge, and the CKV
   edges about restart's fall.
3. Gear. The lock test runs at the finest gear whose FB step is 15 times the pilot's spread or more (design
   review R12 and R23) and whose first error can be placed. A run where no gear qualifies does not count.
4. Closed loop. The fine preset is corrected by the pilot's drift, and the first compared edge is placed eight
   gear steps late of a fixed 30 ps flip estimate (see below). The BBPD flips 20 to 50 ps late of the 50 %
   crossings in the loop, and the pilot cannot be relied on to find the point, because with a well fitted
   preset the open-loop phase hardly moves. The loop is held open for `open_cycles` = 4 comparisons and closes
   on the first compared edge. Note that the logic counts FB's fall at power-up as one of them, because FB
   starts high. The loop then runs 42 cycles with seeded Gaussian timing noise of the gear step's size on the
   reference. Every transient stops 0.5 ns after the last CKD edge's BBPD decision is in, and the DCO fits stop
   at 12.5 ns, after the 34th CKV edge that they measure.
5. Judgement. The hold window runs from the first changed BBPD decision to the end, and its mean error is the
   lock point. The run is locked when no cycle slips, the window holds 28 cycles or more, the error stays within
   four gear steps plus three noise sigmas of the lock point through the window, both decisions occur there,
   and the phase drifts by less than 50 ppm of the reference period a cycle. The drift is a straight-line fit
   over the whole window, and its own noise (tail_drift_noise_ppm) is the fit's standard error.
6. The model from the same start. `model.loop.phase_step` runs the loop from the transistor run's own first
   error, with the same reference offsets and the bench's fitted gains, over eight seeds of its BBPD noise.
   `benches/loop_compare.py` compares the slew of the error up to the first changed decision, and the hold
   window's mean and rms, with the model's averages. step_error_pct is the largest of the three differences,
   as a share of the transistor figure (design review R19).

### Placing the first error

Three settings of the logic move the first compared edge.

| setting | moves the first error | range in the bench |
|---|---|---|
| `start_trim` | by whole DCO periods | -4 to 3 |
| `dtc_offset` | earlier by one DTC LSB a code (0.43 ps at fast, 0.51 ps at slow) | 0 to the top code |
| `restart_cycles` | by the change of the DCO's phase at the release, about frac(8 ns x f_CKV) of a period a cycle | 1 to 5 |

The top code is what the fractional correction leaves of the DTC's 2048 codes. The bench takes it from
`model.blocks.dtc_code` at the largest residual of 4096 MASH cycles, which is almost two DCO periods (610 codes at
fast, 713 at tt and 816 at slow for word 25.6 with the DTC gains of the sign-off run of commit 711630f). At fast
the offset therefore spans 265 ps, about 0.85 of a DCO period, and with the trim's whole periods some start
phases can't be reached.

The restart cycles fill such a gap. The divider starts on the first CKV rise after restart falls and launches its
first FB edge 17 rises later. Each added cycle releases the divider 8 ns later against a DCO that keeps running,
while the compared CKD edge moves by the same 8 ns. At 3.2 GHz a reference cycle holds 25.6 periods, so the wait
for the first rise shrinks by 0.6 of a period a cycle (modulo one), and the first error moves with it. With the
offset's 0.85 of a period, one or two added cycles reach any phase, for about 0.5 CPU minutes each.

The pilot writes restart and CKV, and the bench reads each move from the pilot's own CKV edges. The DCO is still
settling at the release: at fast its frequency climbed from 3.186 GHz between 2 and 8 ns to 3.201 GHz after 20 ns,
so the cycle after the release held about 25.5 periods, and frac(8 ns x 3.2 GHz) would have put the move of one
added cycle 29 ps off. The corrected fine preset moves every CKV edge of the closed run by its fractional
frequency change times the edge's time, which the bench adds. A move is used only where the wait from the
release to the next rise lies between 0.02 and 0.75 of a period, both in the pilot and after the move. Near a
rise the divider may take the next one instead, which would put the first error a whole period off. In run F the
pilots released 7 to 29 ps (0.02 to 0.09 of a period) before a rise, and every first FB edge still came 17 rises
after that rise. The divider bench releases about 240 ps before a rise with the same count, so the change of
rise lies in the last quarter of the period.

Among all candidates (added restart cycles, aim side, trim and offset) the bench takes, in this order:

1. one within 25 ps of its aim,
2. the fewest added cycles, restart cycles plus the extra slew cycles of a first error beyond its aim,
3. one within a DTC LSB of its aim,
4. the late side,
5. the nearest.

The early aim, eight steps early of the flip estimate, is used only where it is reached with fewer cycles than the
late one. A gear can be placed when its placement needs no more than 16 extra slew cycles, as before. The bench
prints `restart_cycles`, `release_phase` (the pilot's wait in periods), `aim_side`, `placement_miss_ps` and
`closed_cycles`.

For example, the pilot at fast in run F put the first error 29.7 ps early with no trim and no offset, released
0.06 of a period before a rise, and offered gear 5 (2.07 ps a step, 17.4 spreads). Its aim was 46.6 ps, out of
the offset's reach from either trim. One added restart cycle moved the first error 131 ps late, and 147 codes of
offset then placed it within 0.1 ps of the aim.

The reference noise is a stated stimulus near the gear step. The loop's device noise belongs to the jitter
estimate of the model bench.

## Results

The whole sign-off run of commit ec78ef7 (2026-12-22) locked the loop at tt, slow and fast, and its figures are in
the README. The runs below were made one corner at a time with
`signoff sim signoff/hemclock.toml loop --corner C --samples 0 --out DIR` on 2026-12-23, two at once on a shared
machine, so their CPU minutes carry a few percent of load. Run A is commit f5f7fde (the loop closes on the first
compared edge, and the transients stop after the last decision), run B adds the 42 closed cycles (a7fa79f), and
run C adds the shorter DCO fits (fa21beb). The shorter fits gave the same band frequencies to the six printed
digits as the sign-off run.

| figure | A, tt | A, fast | B, tt | B, fast | C, slow |
|---|---|---|---|---|---|
| first error from the lock point (ps) | 30.1 | 44.9 | 29.9 | 44.8 | 10.8 |
| first changed decision, hold cycles | 7, 31 | 10, 28 | 7, 36 | 10, 33 | 5, 38 |
| lock point (ps), peak error in the hold (ps) | 31.5, 13.1 | 22.8, 16.2 | 31.7, 12.9 | 22.9, 16.0 | 45.4, 11.5 |
| drift (ppm, at most 50), its noise (ppm) | -2.2, 11.1 | 2.0, 19.0 | 2.3, 8.5 | 4.1, 14.1 | 12.7, 8.7 |
| locked | 1 | 1 | 1 | 1 | 1 |
| model: slew, hold mean, hold rms (%) | 5.4, 1.9, 1.6 | 3.5, 1.5, 17.4 | 5.9, 1.7, 0.6 | 3.5, 0.6, 18.1 | 4.2, 6.7, 7.6 |
| step_error_pct (at most 20) | 5.4 | 17.4 | 5.9 | 18.1 | 7.6 |
| CPU minutes: fit, pilot, closed loop | 1.9, 4.1, 17.1 | 1.8, 5.0, 21.7 | 1.7, 3.8, 17.5 | 1.6, 3.9, 21.9 | 1.4, 2.9, 15.0 |
| CPU minutes in all | 23.2 | 28.5 | 23.1 | 27.4 | 19.3 |

The three corners of the present bench (B at tt and fast, C at slow) take 69.8 CPU minutes, against 70.0 in the
sign-off run of commit ec78ef7, so the longer hold is paid for by the shorter transients.

### Runs with the placed first error

Run G was made with `signoff sim signoff/hemclock.toml loop --corner C --samples 0 --out DIR` on commit 4228ff8
(2026-12-23), fast alone beside the stopped first attempt and then tt and slow two at once beside it, on a
shared machine. Run F (tt and slow on commit 04b27d8, same decks) gave the same figures to the printed digits,
CPU aside. The sign-off run of commit 52f8f71 is given for comparison.

| figure | G, tt | G, slow | G, fast | sign-off 52f8f71, fast |
|---|---|---|---|---|
| gear, step over spread | 4, 18.1 | 3, 16.3 | 5, 16.2 | 4, 33.7 |
| restart cycles, start trim, DTC offset | 1, 2, 442 | 1, 3, 53 | 2, 0, 147 | 1, not printed |
| placement miss (ps, within 25) | -0.06 | -0.35 | -0.13 | |
| closed cycles (at most 42) | 42 | 42 | 42 | 53 |
| first error from the lock point (ps) | 29.7 | 43.6 | 19.2 | 93.7 |
| first changed decision, hold cycles | 7, 36 | 7, 36 | 9, 34 | |
| drift (ppm, at most 50), its noise (ppm) | -1.8, 9.8 | 17.2, 16.9 | 2.3, 5.7 | 13.1, 11.7 |
| slips, locked | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| step_error_pct (at most 20) | 6.7 | 8.8 | 4.4 | 4.6 |
| CPU minutes: fit, pilot, closed loop | 1.5, 3.3, 18.6 | 1.4, 2.9, 15.1 | 1.4, 3.9, 21.0 | 1.7, 4.9, 30.6 |
| CPU minutes in all | 23.5 | 19.4 | 26.2 | 37.2 |

The three corners took 69.1 CPU minutes against 87.9 in the sign-off run of commit 52f8f71 (26.9, 23.8 and 37.2).
At fast the closed run holds 42 cycles instead of 53, and gear 5 turned at cycle 9 with 34 hold cycles.

### Drift noise in the hold window

In lock the error is white to within what a window can show. Over the hold windows of the sign-off run of commit
ec78ef7 the residuals about the fitted line had a lag-one correlation of -0.01, 0.05 and -0.02 at tt, slow and
fast, so the straight-line fit over the whole window is already the best linear estimate of the drift, and its
standard error is honest. Its noise falls as the window's length to the power 1.5, and it scales with the error's
rms, which the reference noise (one gear step) and the loop's own dither set at about 1.3 gear steps.

| attempt | what was changed | run | drift noise at tt, slow, fast (ppm) |
|---|---|---|---|
| 1 | the fit taken on FB's own phase (error plus reference offset), on the error plus a share of the offsets, and with a five-cycle pattern for the fractional word's codes; recomputed from the records of the sign-off run of commit ec78ef7 | no new run | no better than 12.4, 10.2, 12.7 (FB's own phase has a lag-one correlation of 0.55 to 0.65, so its true standard error is about twice its white figure) |
| 2 | the loop closes on the first compared edge | A | 11.1, not run, 19.0 |
| 3 | 42 closed cycles instead of 37 | B and C | 8.5, 8.7, 14.1 |
| 4 | 38 closed cycles instead of 42, for the CPU time (see CPU time) | sign-off run of commit fe50615 | 12.3, 20.2, 6.5 |

After attempt 3 the noise was under a fifth of the 50 ppm limit at tt and slow; attempt 4 gave four of those cycles back for CPU time, and the noise is now a quarter to two fifths of the limit at tt and slow, and an eighth at fast. The rest of this paragraph describes attempt 3. At fast the first error lies 45 ps from the
lock point, because the lock point there is the earliest of the three (23 ps against the 30 ps flip estimate).
The decision first changes at cycle 10 and leaves 33 cycles of hold, and the error's rms in the window was 6.0 ps
against 4.9 in the sign-off run. A fifth of the limit at fast would need about 42 hold cycles at that rms, so
nine more closed cycles (about 4.5 CPU minutes).

### Model agreement

With `open_cycles` = 3 the loop closed one comparison early (see the failures below). The transistor loop then
moved a whole step in its first slew cycle, where the model, which closes on the first compared edge, moved half. That set the slew's difference at 14 % at tt
and slow in the sign-off run of commit ec78ef7. We also tried a hold rms without the sample cross term between
FB's own phase and the reference offsets, which is zero in expectation. Over 17 stored runs of the bench from
earlier commits, at 25.6 and at the end words, it changed the mean difference from the model by less than 0.1 %, so it was not taken.

| attempt | what was changed | run | step_error_pct at tt, slow, fast |
|---|---|---|---|
| 1 | hold rms without the cross term, recomputed from stored runs | no new run | 13.9, 5.7, 2.1 for the hold rms alone (16.6, 2.6, 0.8 before) |
| 2 | the loop closes on the first compared edge | A | 5.4, not run, 17.4 |
| 3 | 42 closed cycles | B and C | 5.9, 7.6, 18.1 |
| 4 | the DCO fine bank's drivers sized with their bits, one buf_16 on each unit, so a fine code that falls across a carry no longer kicks FB (commit fcca1f6) | D | 2.6, 8.2, 5.8 (8.4, 21.7, 14.2 in the sign-off run of commit 403ec14) |
| 5 | two buf_16 on each unit and the units at 512 LSB widths, so the carries step by one to two LSB instead of -25 (commit 81e4c7a) | E | not run, 16.4, no figure (see below) |

At fast the slew and the mean agree within 3.5 and 0.6 %, and the model follows the transistor run's error cycle
by cycle, but the transistor run wanders further in places (39 ps at cycle 15 against the model's 32), so the
hold rms differs by 18 %. The model's eight seeds share the reference offsets and differ only in the FB spread, so
they scatter by 1 to 4 % and do not show how far one run's rms can move.

The whole CI run of commit 403ec14 (2026-12-23) failed the loop at slow: the hold rms was 10.01 ps against the
model's 7.83 (step_error_pct 21.7 %), and the tail drift 58.6 ppm with 18.0 ppm of noise, so locked read 0. The
difference between the transistor error and the model's seed mean had an rms of 8.7 ps in the hold window, a
lag-one correlation of 0.56 and means of -4.2 to +4.0 ps by cycle index mod 5, against 2.7 and 3.0 ps and no such
pattern at tt and fast. The records of that run placed it in the DCO:

- The DTC's delay, CKD less the reference edge, stayed within 0.95 ps peak to peak of the model's straight line
  (the fitted LSB of 0.736 ps) over its five codes (221 to 731), and the same code gave the same delay to 0.03 ps
  through the run.
- The FB edge sat at the same place in its CKV period within 1 ps (0.0756 to 0.0789 of a period) for N 25 and 26,
  with the DCO's phase taken from the second harmonic of its supply current.
- The model's own filter, fed with the run's decisions, gave each FB period from the fine code and a fitted band
  frequency and gain. The periods matched within 0.78 ps rms, except where the decision changed. There an early
  decision after a late one moved FB by -10.9 ps against the model (mean of 7), and a late one after an early one
  by +2.0 ps. At tt and fast the same figures were -1.0 and +0.6 ps and -0.4 and +0.5 ps.

At slow the fine code dithered across 1024 (999 to 1112, gear 3), so each change switched a 512 LSB unit against
the binary bits, whose buf_1 drivers left the unit's node 1 to 2 ns behind (DCO failure notes). Each change to
early thus pushed FB further early, and the loop took cycles to walk it back. Four of the seven changes to early
came at the same place in the MASH's five-cycle pattern, which gave the difference its period of five. At tt (1112 to 1165) and
fast (907 to 962) the codes stayed clear of the units' carries. Runs D and E were made with
`signoff sim signoff/hemclock.toml loop --corner C --samples 0 --out DIR` on 2026-12-23, D on commit fcca1f6 (slow
alone beside short block benches, then tt and fast two at once) and E on commit 81e4c7a (slow and fast two at
once).

| figure, slow | sign-off run of commit 403ec14 | D | E |
|---|---|---|---|
| fine codes in the closed run | 999 to 1112 | 1009 to 1120 | 1057 to 1163 |
| FB against the model at a change to early, to late (ps) | -10.9, +2.0 | -2.1, +0.9 | -1.4, +0.8 |
| transistor less model mean in the hold: rms (ps), lag-one correlation | 8.7, 0.56 | 3.6, 0.45 | 6.5, 0.57 |
| pilot spread (ps), gear | 0.44, 3 | 0.47, 3 | 0.45, 3 |
| first changed decision, hold cycles | 7, 36 | 7, 36 | 7, 36 |
| lock point (ps), peak error in the hold (ps) | 39.9, 21.2 | 42.2, 16.4 | 45.5, 17.0 |
| drift (ppm, at most 50), its noise (ppm) | 58.6, 18.0 | 24.3, 15.2 | 14.5, 16.5 |
| locked | 0 | 1 | 1 |
| model: slew, hold mean, hold rms (%) | 1.2, 1.3, 21.7 | 2.4, 1.1, 8.2 | 2.6, 0.0, 16.4 |
| hold rms, transistor and model (ps) | 10.01, 7.83 | 7.64, 8.27 | 8.10, 9.43 |
| step_error_pct (at most 20) | 21.7 | 8.2 | 16.4 |
| CPU minutes: fit, pilot, closed loop | 1.4, 3.4, 16.7 | 1.7, 3.7, 15.3 | 1.6, 3.5, 16.9 |

All three runs chose gear 3 at slow, not gear 4, because the first of the pilot's four periods came about 0.8 ps
long, which puts the spread above the 0.24 ps that gear 4 allows.

In E the codes no longer crossed 1024, and the changes of the decision moved FB by -1.4 and +0.8 ps against the
model, as at tt and fast. The model's hold rms came out 16 % above the transistor run's, the other way from the
sign-off run, and the difference from the model's mean has no five-cycle pattern left (-1.9 to +2.4 ps by cycle
index mod 5). The eight seeds of the model scatter by 6 % (9.10 to 9.68 ps), and they share the reference offsets,
so a single run's hold rms can move further than that (see above).

D at tt and fast read step_error_pct 2.6 and 5.8 % (locked, drift -0.5 and -2.4 ppm), but its pilot drifts were
-881 and -981 ppm against -250 and -11 in the sign-off run. In commit fcca1f6 the units stepped the frequency by
-25 LSB at their carries (DCO failure notes), so the fit's straight line through codes 1024 and 1280 put the codes
below 1024 (854 at tt in band 18, 943 at fast) about 45 LSB off, and the pilot took it out. Commit 81e4c7a put the
carries back. E at fast did not run its closed loop: its pilot spread came out at 0.128 ps against 0.151 in the
sign-off run, which allowed gear 5 (2.0 ps a cycle), and the placement of the first error then missed by 67 ps,
more than the bench's 16 extra cycles of gear 5 can slew ("the first error can't come nearer than 67 ps of its
place"). At fast the DTC offset tops out at 441 codes (172 ps), less than a DCO period, so some start phases can't
be reached with the start trim's whole periods. The sign-off run of commit 403ec14 and D at fast both sat at that top
(dtc_offset 441) and missed by 48 and 41 ps in gear 4. The bench now takes the finest gear that meets the spread
margin and whose first error can be placed within its extra slew cycles (commit 52f8f71), so at fast it falls
back to gear 4 where gear 5 can't be placed.

The whole sign-off run of commit 52f8f71 (2026-12-23), with the mended fine bank and that gear choice, locked at
tt, slow and fast. step_error_pct read 1.4, 16.4 and 4.6 %, the drift 1.6, 14.5 and 13.1 ppm with 8.8, 16.5 and
11.7 ppm of noise, and the fast run took gear 4 with 33.7 spreads a step, its first error 94 ps from the lock point
and 53 closed cycles. Slow repeated run E's figures, since the bench is deterministic for a given netlist.

On the lean logic the filter acts on the sign registered on the CKL before, and the whole CI run of commit
f3ed854 (2026-12-24) read step_error_pct 4.05, 26.7 and 7.5 % at tt, slow and fast. At slow the slew and the hold
mean agreed within 1.3 and 2.9 %, but the hold rms was 12.80 ps in the model against 10.10 ps in the transistor run.
Fed with the run's own decisions, the model's FB drifted away from the transistor run's by about 0.8 ps a cycle
from the first changed decision on, 31 ps by the end at slow and 15 ps at tt. A run of the DCO alone at slow,
band 17 and fine code 1105, showed why. The core's mirror gate (xdco.bias) rises from 0.5577 to 0.5603 V over the
first 100 ns once the tank swings, and the frequency rises with it from 3198.4 MHz at 10 to 20 ns to 3200.2 MHz from
100 ns on, 1.8 MHz in all. The pilot sets the model's band from its cycles at 36 to 68 ns, while the closed run goes
on to 340 ns. Stepping the code between 1057 and 1158 gave the same frequency at each code, after its first 2 ns,
as holding it, so the fine bank itself follows the model's straight line.

The bench now runs the DCO alone from power-up at the loop's codes for 120 ns (about 1.3 CPU minutes), and the
compared model takes that settling as a frequency offset a cycle, relative to the mean over the pilot's cycles
(`settling_drift`, `dco_drift_hz` of `model.loop.phase_step`). The bench prints its first and last values. Fed with
the decisions, the model then ends 5 ps from the transistor run at slow and 6 ps at tt, but 4 ps at fast, where it
ended within 1 ps before and the settling is 0.08 MHz. The free model did not follow in the hold window. At slow the
seeds' hold rms lies at 12.5 ps whether the BBPD's offset sits 1 ps either side of the lock point, where without the
settling it moved from 10.7 to 12.8 ps over the same range. A third attempt put the model's BBPD at the threshold that
separates every decision of the run (45.3, 31.1 and 24.2 ps at slow, tt and fast against lock points of 40.8, 29.7 and
22.6), since the mean of a bang-bang limit cycle need not sit on the threshold. Recomputed from the stored runs of
attempt 7, it gave 4.8 % at slow but 26.4 % at tt, through the slew, and 22.0 % at fast, so it was not kept.

| attempt | what was changed | run | step_error_pct at tt, slow, fast |
|---|---|---|---|
| 6 | the lean logic, the filter on the registered sign (commit f3ed854) | whole CI run on a clean clone | 4.05, 26.7, 7.5 |
| 7 | the compared model takes the DCO's settling from the DCO alone (commit 5443ca9) | F | 7.9, 23.5, 13.5 |
| 8 | as 7, the model's BBPD at the threshold that separates the run's decisions | F, recomputed | 26.4, 4.8, 22.0 |

Run F was `signoff sim signoff/hemclock.toml loop --corner C` at each corner on commit 5443ca9 (2026-12-24), the
three corners at once. It locked at every corner and took 2.9 to 3.1 CPU minutes of fits, the settling run
included, 3.8 to 5.0 of pilot and 18.7, 21.8 and 27.5 of closed loop at slow, tt and fast. In gear 3 at slow each
decision moves the fine code by 50 LSB (7.4 ps a cycle), and the limit cycle that the loop falls into turns on
single decisions near the threshold. A model that follows the run within 2 ps for 28 cycles still settles into a
cycle a quarter larger, so one transistor run's hold rms can't be matched within 20 % by eight seeds that share its
reference offsets. model_agreement stands in `signoff/pending` with these attempts, until the block-fitted comparison
of the design review's R28 judges it.

In the sign-off run of commit 711630f, with the resistor-discharged DTC and its CKD re-driven by two inverters,
the row read 25.8, 10.5 and 23.6 % at tt, slow and fast. The slew and the hold mean agree within 5.5 % at tt and
fast, and only the hold rms misses there: the transistor run's 6.76 ps against the model's 5.01 at tt, and 2.61
against 3.22 at fast. The BBPD's flip point in the run's own decisions (32.1, 46.5 and 24.7 ps of FB behind CKD)
lies within 1.5 ps of the chain of weak inverters' (31.1, 45.3 and 24.2 ps). The DTC notes give the three attempts
at CKD's edge (DTC: problems met, CKD's edge and the BBPD's flip point).

In the sign-off run of commit 4224c3d, whose only change to the circuits is the re-timer's gate tracks (0.28 um
high instead of 0.31, and 0.22 um apart instead of 0.19), the extracted re-timer carries 58.6 fF of wiring instead
of 60.3, and the row read 34.5, 10.3 and 2.2 %. The first error and the lock point moved by 0.7 ps or less (29.4
and 30.7 ps at tt, -11.0 and 24.1 ps at fast), yet the hold rms went to 6.75 ps against the model's 4.42 at tt and
to 3.01 against 3.04 at fast. The slew and the hold mean agree within 3.1 % at tt and 2.2 % at fast. So a change this
small moved the row by 9 points at tt and 21 at fast, in line with the finding above that one run's limit cycle
turns on single decisions near the threshold; the block-fitted comparison of R28 is to judge it.

### CPU time

The plan gives the loop 21 CPU minutes a corner. The fast corner costs 0.46 to 0.53 CPU minutes a reference cycle
against 0.38 to 0.42 at tt and 0.32 at slow, and a run needs about 9 pilot cycles, 4.4 start-up cycles of the
closed run, the slew and a hold of 28 cycles or more. At fast that alone is about 25 minutes.

| attempt | what was changed | run | CPU minutes at tt, slow, fast |
|---|---|---|---|
| 1 | each transient stops 0.5 ns after the last BBPD decision, about 3.6 ns a deck earlier | A | 23.2, not run, 28.5 |
| 2 | 42 closed cycles, for the drift's noise | B | 23.1, not run, 27.4 |
| 3 | DCO fits stop at 12.5 ns instead of 15 ns, with the same frequencies | C | not run, 19.3, not run |
| 4 | first error placed with restart cycles, so no extra slew cycles, and the finest gear without its extra cycles | G | 23.5, 19.4, 26.2 |
| 5 | 38 closed cycles instead of 42, leaving 32, 32 and 30 hold cycles, to pay part of the flow bench's CPU time | sign-off run of commit fe50615 | 33.3, 29.7, 39.7 |

In attempt 5 every bench of the run took more CPU time than the same work had in the run of commit 2981294
(28.1, 24.5 and 33.9 minutes with 42 cycles), since the flow bench's two threads now run beside the other eight;
the pilot alone rose from 3.9 to 6.0 minutes at tt with no change to it. Four cycles at 0.4 to 0.5 CPU minutes
each save about 6 minutes over the three corners on a machine that is otherwise as loaded. A ceiling of 8 ps on
the transient step in place of 6 ps was tried at tt on commit 1023738 (`signoff sim signoff/hemclock.toml loop
--corner tt`, 2026-12-24) and not kept: the closed loop took 22.8 CPU minutes against 21.8, since the step is set
by the truncation error at the DCO's edges and not by the ceiling, and only the fits fell, from 1.9 to 1.3 minutes.

### Ends of the range

`make loop-ends` runs the bench at 24.96 and 26.24 at each corner. These runs were made one at a time with
`LOOP_WORD=W signoff sim signoff/hemclock.toml loop --corner C` on commit 83b3611 (2026-12-22), which is what the
target runs. Its loop bench, logic, model and netlists are those of 88229d7. The 24.96 run at fast first stopped at the bench's 45-minute limit while the machine was
shared by eleven simulations, and it was run again with the limit tripled.

| word, corner | band | gear, step over spread | first error (ps) | slips | drift, its noise (ppm) | locked | step_error_pct |
|---|---|---|---|---|---|---|---|
| 24.96, tt | 12 | 4, 27.0 | 26.9 | 0 | -1.2, 11.8 | 1 | 17.3 |
| 24.96, slow | 13 | 4, 21.1 | 7.1 | 0 | 7.9, 10.9 | 1 | 25.4 (missed) |
| 24.96, fast | 14 | 5, 18.8 | -28.3 | 0 | -1.3, 5.5 | 1 | 12.0 |
| 26.24, tt | 22 | 3, 28.1 | 62.2 | 0 | 6.4, 21.1 | 1 | 5.3 |
| 26.24, slow | 21 | 3, 19.1 | 39.6 | 0 | 6.1, 21.3 | 1 | 11.6 |
| 26.24, fast | 25 | 4, 31.0 | 51.1 | 0 | 10.8, 15.8 | 1 | 4.8 |

At 24.96 and slow the loop's lock point lies about 50 ps late of the 50 % crossings, beyond the fixed 30 ps flip
estimate plus eight gear-4 steps, so the first error came only 7 ps from it. The slew then spans a cycle or two,
and the model's slew differed by 25.4 %.

With the loop closing on the first compared edge and 42 closed cycles, 24.96 at slow was run again alone with
`LOOP_WORD=24.96 signoff sim signoff/hemclock.toml loop --corner slow --samples 0 --out DIR` on commit fa21beb
(2026-12-23). The first error again came only 9.0 ps from the lock point (46.3 ps), and the decision changed at
cycle 2, but the model's slew now differed by 8.3 % (-2.51 against -2.72 ps a cycle), the hold mean by 7.0 % and
the hold rms by 3.9 %. The loop locked with 41 hold cycles, a drift of -3.6 ppm and 8.0 ppm of noise, in 19.2 CPU
minutes. The other five end runs were not repeated on this commit.

At 24.96 and fast the pilot's spread allowed gear 5, whose small step put the first error 28 ps early of the lock point, the other side from the one aimed at, and the loop still settled without a slip.

### The loop's step against a quarter of it

`LOOP_CHECK=quarter_step signoff sim signoff/hemclock.toml loop --corner tt` runs the whole deck held open from
the same preset twice, at the 6 ps step and at 1.5 ps, and compares the first 20 FB edges (design review R12). It
was run once on commit 83b3611, 2026-12-22, with the bench's time limit tripled, since the quarter-step run alone
takes 30 CPU minutes.

| figure | value |
|---|---|
| first FB edge, quarter step minus full step (ps) | -26.3 |
| drift between the two runs (ppm of the reference period) | -744 |
| residual about that straight line, rms and peak (ps) | 0.10, 0.17 |
| cycle-to-cycle change of the difference (ps rms) | 0.12 |
| FB period spread at the full step and at the quarter step (ps rms) | 0.24, 0.23 |
| CPU: fit, full step, quarter step (minutes) | 2.2, 13.3, 30.0 |

The 6 ps step runs the tank 744 ppm off the finer step, which the fit and the pilot share, so the presets carry it.
What the step adds from cycle to cycle is 0.12 ps, about a sixtieth of the gear-3 step, and the spread that the
pilot measures is the same at both steps.

## Steps on the way

The loop was first closed on behavioural blocks (`benches/loop_behavioural.sp`, see the logic notes). The blocks
were then not swapped in one at a time: once each block's bench ran at tt, the whole transistor deck was assembled
and opened (the pilot) to find what had to change. These were the failures met, each with its fix.

- The first whole-deck run was stopped after 15 CPU minutes for eight cycles, far slower than its device count
  predicts. It was not examined further, because block files had changed under its netlist in the meantime. The
  deck rebuilt from the current files ran at about 22 CPU seconds a reference cycle, which is the cost of about
  670 PSP devices at 3.8 Newton iterations a 6 ps step. A device that does not switch costs as much as one that
  does, because ngspice does not bypass OSDI devices, so the device count sets the rate.
- The divider counts a P value one FB cycle after the FB edge that registers it, because its cells read P before
  TO_RT. The behavioural divider had counted it in the same cycle, so the DTC correction was one cycle off. The
  residual now waits one more CKL in the logic (see the logic notes).
- With the divider released on a rising CKREF edge, its first FB edge came about 5.5 ns later, half a reference
  period from every CKD. The restart is now released on the falling edge.
- The DTC's fixed delay rose by 0.6 ns when its load devices were redesigned, which moved FB 270 ps early, out of
  the DTC offset's reach. The logic now takes a signed start trim that lengthens or shortens the divider's first
  counted period by whole DCO periods, and the DTC offset does the rest.
- The loop settled 25 ps away from where the 50 % crossings of CKD and FB coincide. That is the BBPD's own zero in
  the loop: CKD from the DTC and FB from the re-timer have different edge rates, and the sense amplifier fires
  well below mid-rail. The bench therefore judges lock against the loop's own lock point and places the phase
  step from the flip point seen in the pilot.
- The DCO ran about 900 ppm faster in the whole deck than in its own fit deck at the same step while the fit
  started from initial conditions with `uic`. Started from the operating point, as the DCO bench does, the fit
  lands within about 100 ppm, and the pilot's drift corrects the rest.
- At gear 5 (1.8 ps a cycle) the pilot's spread came out at 0.19 ps once the divider and re-timer had been
  resized, so the step was only 9.7 times the spread and the run did not count. The lock test moved to gear 4.
- The pilot did not always see the BBPD's flip point, because with a well fitted preset the open-loop phase
  hardly moves. The phase step is therefore 60 ps, so that the first error stays well clear of the lock point
  even where the flip point is only known to lie near the 50 % crossing.
- Once the loop's logic became the whole of `hemclock_logic` behind the d_cosim shell, the loop bench at tt
  stopped locking: FB came every 16 CKV cycles with P at 0, the fine code at 0 and the group select at 3, and the
  pilot read 1970 ppm of drift. FB starts high in the transistor divider and falls as restart rises, before the
  first CKREF edge, and the settings handshake took its first copy on that edge while the CKREF side still held
  zeros. The handshake now waits for the release (see the logic's failure notes), and the run at tt locked again.
- With the first error five gear steps beyond the flip estimate, the first error at slow came only 15 ps from the
  lock point (45 ps late of the 50 % crossings there), so the slew compared with the model spanned two cycles and
  step_error_pct read 22.2 %. Eight steps give it several cycles at every corner, and slow then read 4.6 %.

The first run with the drawn divider cells chose gear 5 at fast, since the extracted netlist left less simulator spread (15.2 spreads a step in gear 5). In that gear the loop slewed at about half a step a cycle and turned only at cycle 12, which left 26 hold cycles against the 28 that the lock test asks for, so lock_corners read 0 at fast with a 5.7 ps tail peak and no slip (sign-off run of commit 1657cac). A run in the finest gear now gets START_STEPS more closed cycles, and fast then locked with 45 closed cycles (sign-off run of commit ce68fab).

The loop closed one comparison earlier than the bench and the model assumed. FB starts high in the transistor
divider and falls as restart rises, and the logic's open-cycle count runs on FB's falls, so with `open_cycles` = 3
the filter took the decision of the edge before the first compared one. The transistor's first slew cycle then
moved FB by a whole gear step (4.5 ps at tt) where the model moved half (2.3 ps), which showed as a 14 % slew
difference at tt and slow and a 16.6 % hold rms difference at tt (sign-off run of commit ec78ef7). The bench now
asks for `open_cycles` = START_CYCLES + 1, and run A at tt read 5.4 %.

At fast the DTC offset tops out at about 441 codes (172 ps), less than a DCO period, and the start trim moves the
first error by whole periods, so some start phases could not be reached. The sign-off run of commit 52f8f71 put
the first error 94 ps from the lock point at fast and ran 53 closed cycles, 11 of them extra slew cycles. The
bench now also chooses the number of restart cycles (see Placing the first error).

The first version of that placement took the move of an added restart cycle as frac(8 ns x f), with f from the
CKV edges about the release, and trusted it only for a release 0.2 to 0.9 of a period before a rise. All three
pilots released 0.02 to 0.09 of a period before a rise, so no added cycle was allowed, and fast fell back to gear
4 and the early aim with a 21.6 ps miss and 5 extra slew cycles (commit 04b27d8). Its closed run was stopped.
The pilots showed that a rise 7 ps after the release is still taken, and the local frequency at the release
(3.188 GHz at fast) would have put the move 29 ps off, because the DCO is still settling. The window is now 0.02
to 0.75 of a period, and the moves come from the pilot's own edges (commit 4228ff8).

The finest gear had START_STEPS more closed cycles from commit ce68fab on, when the closed run had 37 cycles. With
42 cycles and a placed first error it no longer needs them, and they alone would have kept fast at 50 closed
cycles, so the bench dropped them. We checked this with `model.loop.phase_step` at fast's fine LSB (69 kHz) and
gear 5, the other parameters from the stored tt loop record, a lock point of 23 ps, reference noise of one gear
step and eight seeds. From its aim the loop first changed its decision at cycle 9 to 12, which leaves 30 or more
of the 42 cycles for the hold. A first error 5 ps beyond the aim turned at cycle 12 to 14, and the bench gives
such a miss two extra slew cycles.

## Behavioural loop

The lock case of `make loop-behavioural` is judged as the transistor bench judges lock, from the first changed
decision on. It started 103 ppm fast (fine code 1030), about one gear-6 step a cycle, so after the slew the
integral still had to remove that offset. The error overshot to -4.5 ps and came inside the 3.3 ps bound only at
cycle 31, twenty cycles after the first changed decision. The deck now starts as the transistor bench does, one
fine LSB (17 ppm) fast, which is about what the pilot's correction leaves, and with the behavioural DTC's fixed
delay 12.8 ps longer (495.8 ps), so that the first error is 10.8 ps. `make loop-behavioural` on commit 359e493,
which moved the same 12.8 ps into `dtc_offset` (407), gave these figures at tt (2026-12-23), and
`python3 benches/logic_loop.py lock` on the present deck gave the same to the printed digits.

| figure | value |
|---|---|
| lock_locked | 1 |
| first changed decision, settled from cycle | 10, 8 |
| peak error in the hold (ps), against the bound | 1.48, 3.3 |
| frequency error (ppm) | 0.36 |

The acquisition case of the same target prints acquire_locked = 0, on this commit and on commit 612c069 before
the change. Its gears climb after the first changed decision, so a judgement from that decision on can't pass
there. The lock case alone sets the target's exit code. Slow and fast were not run.
