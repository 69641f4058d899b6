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
   the phase drift of the preset against the DCO-only fit, and the phase at the first compared edge.
3. Gear. The lock test runs at the finest gear whose FB step is 15 times the pilot's spread or more (design
   review R12 and R23). With the present cells that is gear 4 at every corner at 25.6, 3.5 to 4.3 ps of FB
   movement a cycle. A run where no gear qualifies does not count.
4. Closed loop. The fine preset is corrected by the pilot's drift. The divider's start trim (whole DCO periods)
   and the DTC offset place the first compared edge eight gear steps late of a fixed 30 ps flip estimate. The
   BBPD flips 20 to 50 ps late of the 50 % crossings in the loop, and the pilot cannot be relied on to find the
   point, because with a well fitted preset the open-loop phase hardly moves. The loop is held open for
   `open_cycles` = 4 comparisons and closes on the first compared edge. Note that the logic counts FB's fall
   at power-up as one of them, because FB starts high. The loop then runs 42 cycles with seeded Gaussian timing
   noise of the gear step's size on the reference. Every transient stops 0.5 ns after the last CKD edge's BBPD
   decision is in, and the DCO fits stop at 12.5 ns, after the 34th CKV edge that they measure.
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

At tt and slow the noise is now under a fifth of the 50 ppm limit. At fast the first error lies 45 ps from the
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

At fast the slew and the mean agree within 3.5 and 0.6 %, and the model follows the transistor run's error cycle
by cycle, but the transistor run wanders further in places (39 ps at cycle 15 against the model's 32), so the
hold rms differs by 18 %. The model's eight seeds share the reference offsets and differ only in the FB spread, so
they scatter by 1 to 4 % and do not show how far one run's rms can move.

### CPU time

The plan gives the loop 21 CPU minutes a corner. The fast corner costs 0.46 to 0.53 CPU minutes a reference cycle
against 0.38 to 0.42 at tt and 0.32 at slow, and a run needs about 9 pilot cycles, 4.4 start-up cycles of the
closed run, the slew and a hold of 28 cycles or more. At fast that alone is about 25 minutes.

| attempt | what was changed | run | CPU minutes at tt, slow, fast |
|---|---|---|---|
| 1 | each transient stops 0.5 ns after the last BBPD decision, about 3.6 ns a deck earlier | A | 23.2, not run, 28.5 |
| 2 | 42 closed cycles, for the drift's noise | B | 23.1, not run, 27.4 |
| 3 | DCO fits stop at 12.5 ns instead of 15 ns, with the same frequencies | C | not run, 19.3, not run |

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
