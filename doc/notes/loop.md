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
   review R12 and R23). With the present cells that is gear 3 at every corner, about 7.5 ps of FB movement a
   cycle at tt. A run where no gear qualifies does not count.
4. Closed loop. The fine preset is corrected by the pilot's drift. The divider's start trim (whole DCO periods)
   and the DTC offset place the first compared edge eight gear steps late of a fixed 30 ps flip estimate. The
   BBPD flips 20 to 45 ps late of the 50 % crossings in the loop, and the pilot cannot be relied on to find the
   point, because with a well fitted preset the open-loop phase hardly moves. The loop then runs 37 cycles with
   seeded Gaussian timing noise of the gear step's size on the reference.
5. Judgement. The hold window runs from the first changed BBPD decision to the end, 33 to 36 cycles, and its
   mean error is the lock point. The run is locked when no cycle slips, the error stays within four gear steps
   plus three noise sigmas of the lock point through the window, both decisions occur there, and the phase
   drifts by less than 50 ppm of the reference period a cycle. The drift's own noise is printed beside it
   (tail_drift_noise_ppm). It is 21 to 24 ppm with the gear-3 reference noise, half the limit, so the frequency
   test is still coarse (design review R17).
6. The model from the same start. `model.loop.phase_step` runs the loop from the transistor run's own first
   error, with the same reference offsets and the bench's fitted gains, over eight seeds of its BBPD noise.
   `benches/loop_compare.py` compares the slew of the error up to the first changed decision, and the hold
   window's mean and rms, with the model's averages. step_error_pct is the largest of the three differences,
   as a share of the transistor figure (design review R19).

The reference noise is a stated stimulus near the gear step. The loop's device noise belongs to the jitter
estimate of the model bench.

## Results

The whole sign-off run of commit 88229d7 (2026-12-22) locked the loop at tt, slow and fast, and its figures are in
the README. At fast the model's hold-window rms differed from the transistor run's by 19.1 %, close to the 20 %
limit, while the slew and the mean agreed within 9.3 and 0.4 %.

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
and the model's slew differed by 25.4 %. The item stands in `signoff/pending` as loop_end_word_agreement. At 24.96 and fast the pilot's spread allowed gear 5, whose small step put the first error 28 ps early of the lock point, the other side from the one aimed at, and the loop still settled without a slip.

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
