Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the requirements and the plan
and worked concrete cases through it. A second reading of the plan added R13 to R15, the review of the first loop that locked on transistors
added R16 to R23, and the review of the built loop, after every row but the logic's flow rows was met, added R24 to R29, and the review of the logic after its rebuild for timing added R30 to R34. Each finding below keeps its
failing case, its severity, the fix taken and the run that covers it. "Covered" means that run exists and passes
at the corners named; "pending" names the part that will cover it, and the item stands in ``signoff/pending``
until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - Loop gain is 0.8/sigma times the fine LSB over the frequency times 8 ns. Over the plan's ranges of LSB
       (45 to 70 kHz) and BBPD jitter (0.5 to 1 ps) it spreads by three, and the bandwidth from 2.6 to 9 MHz,
       where 2 to 5 MHz with 2 dB of peaking allows only 2.4.
     - high
     - A proportional bank of 31 small units (about 12 kHz) with Kp as a 4-bit count, and a background gain
       control on the lag-one sign autocorrelation, so one register setting serves every corner and band.
     - Covered: the proportional bank of 31 units is in ``dco_fine``, and the gain control correlates an LFSR
       dither of the fine code with the next BBPD sign and steps Kp towards its target over windows of 2048 to
       16384 signs, with a sigma-delta on the integral's fraction. The model bench put the bandwidth at 2.79, 2.51
       and 2.41 MHz and the peaking at 1.90, 1.31 and 1.70 dB at tt, slow and fast in the sign-off run of commit
       52f8f71, and the logic bench's cases with the DCO gain x0.7 and x1.4 pass. The earlier control on the
       lag-one sign correlation missed both rows, and the model notes keep that study.
   * - R2
     - Inverter delay moves by 2.2 to 2.7 from slow to fast. A 10-bit DTC of 750 ps at fast has an LSB of
       1.5 ps or more at slow, and 1.2 ps at slow leaves 605 ps at fast, below 641 ps.
     - high
     - 11-bit DTC, 750 ps or more at fast, LSB of 1.0 ps or less at slow, INL budgeted in ps per corner.
     - Covered: the dtc bench prints range_ps, lsb_ps and inl_ps at tt, slow and fast (888 ps at fast,
       0.508 ps at slow, 2026-12-25). The crossings ss -40 C and ff 125 C at 1.14 V were run once outside CI:
       range, INL (0.80 and 0.53 ps), launch and the model's spur (-51.5 and -60.9 dBc) hold.
   * - R3
     - An all-MIM tank moves -6 % at slow and +7 % at fast, so bands starting at 2.95 GHz at tt reach only
       3.13 GHz at fast and tuning_low fails.
     - high
     - Bands placed from 2.90 to 3.52 GHz at tt, a band step of margin at each end; divider and logic clock
       follow the higher top band.
     - Covered: the dco bench prints cover_lo_ghz, cover_hi_ghz and overlap_min_pct at tt, slow and fast,
       and the four crossings were run once outside CI and hold.
   * - R4
     - The paper's re-timer samples the early output half a CKV period after it changes, about 1.5 FO4 at slow,
       which extraction will eat, so FB jumps a CKV period and lock is lost. A first cell sized for 1.1 times
       the top band drops pulses once extracted.
     - high
     - Sampler given a full CKV period or 40 % slack at slow on the schematic; first cell toggling to 1.25 times
       the top band with wire loads; 25 % of a CKV period as slack through the re-timer's flip-flops.
     - Covered on the extracted cells: the retimer bench of the divider configuration runs the MASH's own
       streams and a chirp at every corner with the drawn first cell and re-timer. Row retimer_fmax read 4.23,
       3.65 and 4.23 GHz at tt, slow and fast in the sign-off run of commit 52f8f71. The drawn wire first broke
       the re-timer's clear at slow, and later the early clear of N 26 and 27 raced out1b at slow with mismatch.
       The re-timer now arms the early clear from out3 on the rising edge of out1, and duty_high read 54.01 % at
       slow over eight mismatch samples in the same run. The re-timer's layout notes record both.
   * - R5
     - Writing the frequency word from 25.00 to 25.04 while locked slews the integral path at about 0.5 ppm a
       cycle and slips 57 cycles.
     - high
     - Every write goes through the sequencer, is applied whole, drops the lock flag and re-acquires from gear
       0, with a band refine when the target leaves the band.
     - Covered: every write goes through the sequencer and the settings handshake, and the logic bench's
       write_25_04, write_25_50, write_26_24 and write_gain pass (see R20).
   * - R6
     - The divider free-runs during band search, so the loop closes up to 4 ns off, the gears halve before
       the phase is pulled in, and about 40 % of random starts never lock.
     - high
     - Divider restarted on a CKREF edge when the loop closes; gears step on the sign balance.
     - Covered: the divider's restart is released on a CKREF falling edge with a trimmed first count, the gears
       step on the sign balance, and a single slip before tracking moves the integral by the gear-0 step towards
       lock and returns the gears to their start (the frequency aid). The model bench's cold start over the
       whole period and +-0.84 % locks in all 240 runs at tt, slow and fast (18.2, 15.1 and 16.6 us in the sign-off
       run of commit 52f8f71),
       and the logic bench closes 3.9 ns off (closed_off_phase) and half a period off with the DCO 0.84 %
       fast (slide_start).
   * - R7
     - A count check of plus or minus one over a window passes a loop that slips once a window.
     - medium
     - A never-cleared reference-minus-FB count read on CKL, so one slip drops the flag; a fine code within Kp
       of either end is flagged.
     - Covered: the lock detector keeps a never-cleared reference-minus-CKL count and flags a fine code within Kp
       of either end. The logic bench's one_slip drops the flag within 8 cycles, beyond_fine_range holds
       1/(2W), 1/W and 2/W beyond the fine range, and clean_lock_hold runs 100 000 cycles with no drop.
   * - R8
     - The divider bench ran modulus changes the MASH never makes and missed 23 to 24, which flips every P bit
       and both group bits; a transient group can fire the wrong reset and cut FB, the logic clock.
     - medium
     - Gray-coded group select registered with P; benches drive the MASH's own streams and every cross-group
       pair both ways at 3.12 and 3.28 GHz.
     - Covered: the logic registers a Gray group with P; the mmd bench (8 mismatch samples) and the
       retimer bench (the MASH's own streams from the project's RTL in d_cosim, row stream_errors) run at every
       corner in CI.
   * - R9
     - Devices are silent in transient, so a transistor phase-step response can't see the BBPD gain; trap at
       6 ps also pulls the tank about 1200 ppm low, so presets from another step start tens of LSB off.
     - medium
     - bbpd bench measures the gain under seeded PWL jitter; the loop deck carries seeded reference timing noise;
       every bench that feeds the loop runs at its time step.
     - Covered: the bbpd bench measures the slope at every corner (within 6 % of 0.8/sigma), the loop bench fits its
       presets at its own step and carries seeded reference noise near the gear step, the device noise goes into
       the model bench's jitter estimate, and step_error_pct comes from the model (see R19).
   * - R10
     - A DTC register clocked on the wrong edge changes no static figure, so no row moves and the planted
       fault can't be caught.
     - medium
     - The planted DTC fault is two bits' capacitors swapped, which moves the spur row; the dtc bench launches
       a code every cycle at the CKL instant at both duty extremes.
     - Covered: the dtc bench launches a code every cycle at both duty extremes at every corner, and the
       [[fault]] dtc_capacitor_swap moves the spur row to -18.1, -19.5 and -18.5 dBc at tt, slow and fast
       (patched copies, 2026-12-25).
   * - R11
     - Benches share no results, so the loop repeats fits and faults rerun rows at every corner; the critical
       path passes 35 minutes.
     - medium
     - A CPU table per bench, the loop bench fitting only DCO gain, DTC gain and BBPD, and the two-run form at
       any corner over 30 minutes.
     - Covered: the loop bench fits only the DCO and DTC gains and the band, the model bench measures the blocks
       once a corner, the faults rerun one row or four logic cases, and the README's CPU table gives every bench
       from a named whole run.
   * - R12
     - Trap at 50 steps a DCO cycle runs the tank about 1300 ppm slow, and a 1 % change of the step pattern
       from cycle to cycle moves FB by a whole proportional step of the tracking gear.
     - high
     - Measure the simulator's open-loop FB spread at fixed codes, run the lock test at a gear whose step is
       ten times that spread with reference noise near the step, and fall back to the two-run form where no
       step meets both.
     - Covered: the loop bench measures the open-loop spread in its pilot run and runs at the finest gear whose
       step is 15 spreads or more (see R23). The quarter-step comparison, run once at tt (2026-12-22), showed
       744 ppm of constant pull, which the presets carry, and 0.12 ps rms from cycle to cycle, a sixtieth of the
       gear step; its figures are in the loop notes.
   * - R13
     - Cold start at slow from one reset DTC gain for all corners, the real DTC 40 % off: the MASH residual
       reaches the BBPD as about 51 ps rms, the sign autocorrelation goes negative, and the gain control
       drives Kp to its minimum, so frequency settling stalls until the LMS converges.
     - high
     - A fast-step LMS runs first and the gain control is frozen until it converges; every cold-start model run
       starts from the same reset DTC gain at all corners and counts this time in the 20 us.
     - Covered: the fast-step LMS runs from gear 5 with the gears held there until it converges, the gain
       control is frozen until then, and every cold start begins from 390.625 LSB a period. The logic bench's
       untrimmed_dtc_slow passes, and the model's cold start counts the LMS in its time (see R6).
   * - R14
     - Locked with the flag set, the DCO or the divider stops. FB stops, CKL stops, and the flag and any
       pending handshake freeze, so the PHY keeps seeing lock with no clock.
     - high
     - A watchdog on CKREF clears the lock flag, aborts a pending handshake and restarts the sequencer when
       FB has not toggled for a few reference cycles.
     - Covered: a watchdog on CKREF drops the flag, aborts a pending handshake and restarts the sequencer; the
       logic bench's fb_stopped drops the flag within 12 reference cycles and relocks.
   * - R15
     - Locked at 3.150 GHz at -40 C at mid fine code, a write to 3.195 GHz (+1.43 %) stays inside the fine
       range, so no refine runs; the loop locks about 45 codes from the end and warming to 125 C saturates
       the fine code.
     - medium
     - A write runs the band refine unless the target lies within about one coarse step of the band's centre.
     - Covered: a write refines the band unless the target lies within about one coarse step of the band's
       centre; the logic bench's drift_after_write relocks and keeps the fine code clear of both ends through
       a drift of -0.6 %.
   * - R16
     - The first DIV2/3 cell counted right only up to 3.39 GHz at slow, while the top band reaches 3.56 GHz
       there and band search visits about 3.4 GHz. A divider that drops pulses reads a high frequency as low,
       so band search and acquisition run away upwards.
     - high
     - The first cell resized so that the schematic with wire loads counts right to 4.0 GHz or more at slow;
       3.6 GHz on the extracted cells at every corner (the drawn divider's locked rows).
     - Covered on the extracted first cell: row first_cell_fmax (the first cell and the second cell counting
       4 and 5 on a CKV chirp through the kit inverters nearest the clock buffer) read 5.56, 4.13 and 5.56 GHz
       at tt, slow and fast in the sign-off run of commit ec78ef7, the fast figure being the end of the chirp.
       The schematic once counted only to 3.47 GHz at slow in the old stream chirp, behind an inv_2 and with
       estimated junction areas larger than the drawn ones. All four divider cells are drawn and extracted.
   * - R17
     - The lock test's frequency criterion passed at tt with 44 ppm against 50 ppm, while the drift fitted over
       16 noisy cycles carries about 25 ppm rms of its own, so any change to a block could flip lock_typical.
     - medium
     - The drift is judged over a longer hold window, and its own noise is printed beside it.
     - Covered in part. The drift is fitted over the hold window from the first changed decision to the end, 34
       to 36 cycles, and printed with its own noise (tail_drift_noise_ppm). In the sign-off run of commit 52f8f71
       it read 1.6, 14.5 and 13.1 ppm with 8.8, 16.5 and 11.7 ppm of noise at tt, slow and fast, so the noise is
       still up to a third of the limit rather than a fifth. In the run of commit 403ec14 a phase kick of the DCO's
       fine bank at a carry took the drift at slow to 58.6 ppm and lock_corners failed; the bank was mended (DCO
       failure notes). The three attempts on the window are in the loop notes, and the target stands as
       ``loop_drift_noise`` in ``signoff/pending``.
   * - R18
     - CI used 148 CPU minutes on a clean clone. A 2-core machine must still finish within 120 minutes, and
       the model, logic, flow, drawn cells and faults would add about 70.
     - high
     - The whole of ``.ci/run`` is held to 180 CPU minutes: the mmd deck cut to about 1 minute a sample, the
       model bench to 5 minutes a corner, the loop bench to about 21, and faults aimed at short rows.
     - Covered: the whole of ``.ci/run``, drawn divider and both configurations included, took 174.7 CPU
       minutes on a clean clone of commit 52f8f71, and the README's CPU table splits it. The mmd deck is one
       transient a sample with the words driven straight onto the pins, the loop's pilot runs four cycles, and
       the model bench takes about 4.8 CPU minutes a corner. The planted faults rerun the dtc bench, the duty
       bench, LVS and four logic cases only. The stock flow of the logic, about 51 CPU minutes a run, would take
       it past 180 and runs as ``make flow`` outside CI.
   * - R19
     - At gear 4 one differing sign puts the model and the transistor loop two steps apart, 21 to 30 % of the
       first error, so a cycle-by-cycle comparison fails a correct model and can flip between runs.
     - high
     - Compare what both runs share deterministically (the slew up to the first sign change, the hold
       window's mean and rms) with the model averaged over several seeds.
     - Covered: ``benches/loop_compare.py`` compares the slew up to the first changed decision and the
       hold window's mean and rms, with the model averaged over eight seeds; its test passes a correct model on a
       recorded tt run with a split sign and fails a model with the DCO gain doubled. step_error_pct read 1.4,
       16.4 and 4.6 % at tt, slow and fast in the sign-off run of commit 52f8f71. In the run of commit 403ec14 it
       read 21.7 % at slow, where the DCO's fine bank kicked FB at a carry; the bank was mended (DCO failure
       notes).
   * - R20
     - A write from 25.00 to 26.24 lies beyond the fine range and needs a band refine, during which FB falls
       about 15 cycles behind the reference. A case that asks for no slip on every write fails on every run.
     - medium
     - Writes that need no refine must not slip. Writes that refine drop the flag at the write, claim no lock
       until relocked, relock within 20 us and never slip after the flag returns.
     - Covered: the logic bench's write_25_04 and write_gain do not slip, and write_25_50 and write_26_24 drop the
       flag one cycle after the write and relock 12.7 and 14.8 us after it with no slip once the flag returns
       (``python3 benches/logic_bench.py`` on the fitted parameter sets, 2026-12-22).
   * - R21
     - The first cell's schematic carried its port nets' wire (mo 1.0 fF, fo 1.5 fF, fob 0.8 fF). Drawn and
       extracted alone, each cell holds only its own metal, so to_rt, fo1 and fob1 would be judged with no wire
       between the cells.
     - medium
     - spice/mmd.sp puts the estimated wire on every net between a drawn cell and its neighbours (to_rt
       1.0 fF, fo1 1.5 fF, fob1 0.8 fF, fb 2.0 fF) until the divider is drawn as one, and the first_cell bench
       carries the same.
     - Covered: every bench that includes spice/mmd.sp (mmd, retimer, duty and the loop) and the first_cell
       bench simulate the extracted cells with that wire, in the sign-off run of commit ec78ef7.
   * - R22
     - Once the re-timer is drawn, every bench simulates its extracted netlist, so a decode fault patched into
       spice/retimer.sp changes only the LVS reference, the row does not move, and the fault counts as not
       caught.
     - medium
     - The decode fault patches the schematic and layout/retimer.py alike, its build remakes the GDS, and a
       sharper own row catches it: duty_offset, the largest distance of the duty from 50 % over N 23 to 28 on
       the short duty bench, at most 6 %, where the 40 to 60 % rows let an 8 % move through.
     - Covered: in the sign-off run of commit ec78ef7 the clean divider read 3.39, 3.95 and 2.99 % at tt, slow
       and fast, LVS still matched on the patched copy, and the fault check caught both re-timer faults (the
       missing restart via fails LVS).
   * - R23
     - The CI lock test ran at N + alpha = 25.6 only, at a fixed gear 4 whose step was only 10.3 times the
       simulator's spread at slow, with the first error placed from a BBPD flip point that the pilot can
       misjudge by 160 ps. Run at the ends of the range, the bench failed twice.
     - high
     - The gear is chosen from the pilot's spread (a step of 15 spreads or more), the first error is placed
       without the flip point, and the end words 24.96 and 26.24 run at every corner by a make target.
     - Covered: the gear is the finest whose step is 15 pilot spreads or more and whose first error can be placed
       (gear 4, 3 and 4 with 18.1, 16.3 and 33.7 spreads at tt, slow and fast in the sign-off run of commit
       52f8f71; at fast gear 5 met the margin but could not be placed), the first error is placed
       eight gear steps beyond a fixed 30 ps flip estimate, without the pilot's flip point, and the loop closes on
       the first compared edge. ``make loop-ends`` runs 24.96 and 26.24 at tt, slow and fast; on 2026-12-22 all
       six runs locked with no slip, and 24.96 at slow, the one whose slew missed then, agreed within 8.3 % when
       run again on commit fa21beb. The figures are in the loop notes.
   * - R24
     - The lock flag, the watchdog and the synchroniser that brings the CKL side's verdict across all run on
       CKREF. When the reference stops in lock, nothing clocks the verdict out, so ``locked`` stays at 1 while
       the integral walks the DCO towards one end of the fine bank, up to about 1.5 % off. R14 covered a stopped
       FB only.
     - high
     - A watchdog on the CKL side follows the reference count and clears the flag asynchronously within 2 us of
       a stopped reference, and the integral holds its last code until the reference returns and the sequencer
       starts again.
     - Not yet covered: the CKL-side watchdog, the holdover and the logic-bench case that stops CKREF in lock
       are not built. The finding stands in ``signoff/pending`` (review_lost_reference).
   * - R25
     - At an integer word every residual falls in the LMS's dead zone, so both step counts stay at zero and
       ``converged`` is set after two windows with the gain at its reset value. A later write to 25.04 (no
       refine) does not clear it, so the gears don't wait at the LMS gear. With the measured LSBs the gain is
       then 38 % low at tt and 52 % at fast, about 50 ps rms of residual reaches the BBPD for 15 to 28 us, and
       the flag returns 4.3 us after the write. The write cases pass with the LMS sign flipped.
     - high
     - A window counts towards convergence only when it took a minimum number of steps, and every applied word
       change clears ``converged``.
     - Not yet covered: the LMS change and the logic-bench case that locks at 25.00 and writes 25.04 are not
       built, and the LMS sign fault is not yet judged on that case. The finding stands in ``signoff/pending``
       (review_lms_integer_word).
   * - R26
     - A DCO that drifts past the end of the fine range after lock slips about once in 500 cycles. A 256-sign
       window whose phase passes the lock point near its middle holds no slip and a small imbalance, so with
       lock_windows at 1 the flag rises again between slips, and TRACK has no way out but a register write.
     - high
     - After a slip in TRACK the flag needs several clean windows with the fine code clear of its ends, and the
       sequencer goes back to REFINE when the fine code sits at an end, or to ACQUIRE after repeated slips.
     - Not yet covered: the sequencer's exits from TRACK and the logic-bench case with the DCO drifted past the
       fine range in lock are not built. The finding stands in ``signoff/pending`` (review_track_exit).
   * - R27
     - The DTC code was formed from the delayed residual through a 21 by 20 multiplier, rounding, offset and
       clamp in the half period between CKL and CKD, 10.5 ns short at slow, and the band search ran a 40-bit
       division on CKREF. Together they made most of the 21 769 cells and of the 20.7 mW that the flow
       estimated.
     - high
     - The DTC code is formed from the MASH's present residual and registered on CKL, offset, LMS shift and clamp
       included, on the same CKL as before, so it stays aligned with P. The residual enters at 13 bits (1.12) and
       the gain at 13 bits (10.3, the width that keeps the LMS's steps of 2 and 1/8 LSB a period). The LMS and the
       gain control take the sign through one CKL register. The PI filter's acquisition terms are registered a CKL
       ahead and the restart port has a flop of its own. The band search sums its count error in 16 bits against
       targets formed once per word, with no division.
     - Partly covered: the logic bench's 19 cases, the reset test, the Icarus benches and the shell comparison
       pass on the rebuilt logic, and the transistor loop locks on it at tt, slow and fast with 7.4 to 8.6 % of model
       agreement (sign-off run of commit fe50615). The model bench put the truncation's cost at +0.3, 0.0 and
       -0.8 dB of spur and +0.009, +0.013 and -0.007 ps of jitter at tt, slow and fast (commit 29fc368). The
       stock flow gave -11.43 and -3.24 ns at slow and fast before the rebuild (attempt 7 of the flow note),
       -4.50 and -1.82 with the registered DTC path and the rebuilt band search (attempt 9), -1.26 and +0.10
       once the paths that the flow listed were rebuilt (attempt 11, commit b41b6e7), and -0.62 and +0.10 with the
       PI filter's Ki, the gain control's tests and the DTC product's partial products registered and Yosys's
       quick ABC pass left out (attempt 13, and the flow bench of the sign-off run of commit fe50615). The flow is
       now a bench of the sign-off configuration: route_violations and slack_fast are met there, and slack_slow,
       judged in CI, misses by 0.62 ns on the settings copy through the PI filter's aid and sigma-delta terms, the
       gain control's margin sums and the raised gear's Ki. The logic holds 17 841 cells after the flow against
       the plan's 6 000, and the flow takes 42 CPU minutes against 10, so slack_slow, logic_cells and
       bench_cpu_targets stand in ``signoff/pending``. The lean logic of R33 met slack_slow (see there).
   * - R28
     - model_agreement compares the transistor loop with a model built from the loop bench's own fit and takes
       the transistor run's own lock point as the BBPD offset. The parameter set behind the jitter, spur,
       bandwidth and peaking rows is never compared, so a model bench with a gain off by two still passes, and
       the model bench types the BBPD slope scale as 1.0 and the FB duty as 0.5 at every corner.
     - medium
     - The loop bench measures the blocks with the model bench's own code at its corner, builds the compared
       model from those figures, corrected only by the deck's measured trap pull, and keeps the measured BBPD
       offset. The model bench measures the slope scale and the FB duty.
     - Not yet covered: step_error_pct still comes from the loop bench's own fit. The finding stands in
       ``signoff/pending`` (review_block_fitted_agreement).
   * - R29
     - The logic's power was in neither the power row nor the datasheet's total. The flow's report_power gave
       20.7 mW at an assumed toggle rate of 0.1, more than the 12.6 mW of the whole analog loop, and CI never ran
       the flow.
     - medium
     - The flow bench runs its own Icarus simulation of the routed netlist in lock (a cold start to the lock flag,
       then 1024 reference cycles into a VCD), OpenSTA reads the activity with read_vcd before report_power at the
       typical Liberty, and the bench prints the share of nets that got a simulated activity. The logic_power_mw
       row (at most 3 mW at tt) and the datasheet's power table take the logic from that run.
     - Partly covered: the flow bench is in the sign-off configuration and CI runs it. The simulated activity
       reaches every driven net, and the logic drew 20.95 mW in lock (sign-off run of commit fe50615), against
       17.85 mW in attempt 11 of the flow note before Ki and the gain control's tests were registered. The
       datasheet's power table adds it to the transistor blocks. logic_power_mw misses its 3 mW and stands in
       ``signoff/pending``.
   * - R30
     - The CKREF side's copy of restart took ``hold_divider`` on the rising edge, one cycle older than restart
       itself. A write on the edge after which restart fell was cleared as taken while the shadow kept the old
       settings, so the loop locked on the old word while the registers read the new one, and a
       CONTROL.enable = 0 on that edge was dropped.
     - high
     - The register block keeps what was written and one applied copy, which loads only at a rising edge where
       the sequencer's present ``hold_divider`` is high, the value that the falling-edge restart flop holds
       there. A write is taken only on an edge where the copy loads, and restart is not released while one waits.
       The handshake, the shadow and the rising-edge copy of restart are gone.
     - Covered: the logic-bench cases word_at_release and disable_at_release write the word and CONTROL.enable = 0
       on each CKREF edge from four before to four after the cold start's release. On the logic before the
       rebuild word_at_release ran on 25.5996 at edge -1 with 25.55 read back, and disable_at_release kept
       running at edges -4 to -1. On the rebuilt logic every edge runs on 25.55 within 0.4 ppm or stops.
   * - R31
     - The SDC named the request synchroniser's first stage by the glob ``crossing.request*``, which also
       matched ``crossing.request_sync[0]`` and ``[1]``, flops of the CKL side, so their paths, the
       synchroniser's own first-to-second stage included, lost their hold checks.
     - high
     - Every exception names its registers in full, and the flow bench lists what each one matched with the
       clock of every register. It fails when a pattern matches nothing, when a register on one side is clocked
       by the clock named on the other, or when one side mixes clocks.
     - Covered: the flow bench's listing runs in CI on the routed logic. tests/test_flow.py runs the judgement on a
       recorded listing of the logic of commit 44f492d, where the glob matches the CKL flops and the judgement
       fails, and on a pattern that matches nothing. On that logic the listing also found ``crossing.loaded*``
       matching no cell.
   * - R32
     - The handshake's gear clear came one CKL after the CKL that took new settings, so on that CKL the kept
       acquisition terms took the old step and Ki while the gear took the new start.
     - medium
     - As R30: settings reach the CKL side only while restart holds FB, and every applied write restarts the
       divider and re-acquires from gear_start.
     - Covered: the logic-bench case gains_in_acquisition writes the acquisition step, the starting gear and the
       Ki shift during acquisition and judges the first fine steps after the release (0, then 136, then 8 or
       264 LSB). The logic before the rebuild failed it with no restart and steps of 402, 71 and 257 LSB.
   * - R33
     - Synthesised alone the modules held 11 594 cells and 1 487 flops: the settings three times, both outcomes
       of the sign and the gear window in the PI filter, products of Kp in the gain control and 16-bit error
       sums in the band search. The flow added half again and took 42 to 50 CPU minutes, and the clocked flops
       set most of the 20.95 mW.
     - high
     - Settings held once, the sign registered once on CKL with the filter acting from it on the next CKL, Ki and
       the gear's step as registers, the band search as one 15-bit count against a per-word target, the
       register block, the band search and the sequencer's timers behind the platform's clock gate, and
       ``make logic-size`` for the cells and flops of each module against the plan's budgets.
     - Partly covered: the whole logic synthesises alone to 6 865 cells and 1 027 flops, and the flow routes
       it in about 24 CPU minutes (note Logic flow, attempts 14 to 21). The gain control keeps its earlier form,
       because its lean form left the 3.2 GHz case at 2.23 dB of peaking with the filter on the registered sign.
       In the sign-off run of commit 14f628d the flow met route_violations, slack_slow (+0.069 ns) and slack_fast
       (+0.074 ns), and logic_cells (10 277) and logic_power_mw (10.38 mW) stand in ``signoff/pending`` with their
       attempts.
   * - R34
     - The loop bench aims its first error eight gear steps late of a fixed flip estimate of 30 ps and needs 28
       cycles after the first sign change in 38 closed cycles, while the lock point lies at 23 to 42 ps. At word
       24.97 at fast the loop settled by its sixth cycle but its first sign change came at cycle 12, and the bench
       printed not locked.
     - medium
     - The closed run is as long as the slew from the farthest aim that the placement allows plus the 28 hold
       cycles, and the aim comes from the measured lock point.
     - Not yet covered: the bench's cycle count, its test on a recorded error sequence and the recorded end-word
       runs are not built. The finding stands in ``signoff/pending`` (review_loop_verdict).
   * - R35
     - Under the kit's mismatch models the weak-inverter DTC's 512 LSB stages moved 2 to 7 LSB, and the spur
       reached -32.1 dBc.
     - high
     - Resistor-discharged stages with 1.5 um capacitors, and CKD re-driven by two inverters for the BBPD.
     - Covered: dtc_mismatch_spur, three seeds at tt.
