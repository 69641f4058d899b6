Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the requirements and the plan
and worked concrete cases through it. A second reading of the plan added R13 to R15, and the review of the first loop that locked on transistors
added R16 to R23. Each finding below keeps its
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
     - Covered in part: the proportional bank of 31 units (about 13 kHz) is in ``dco_fine`` and the dco
       bench prints its unit at every corner. Pending: the gain control, the model rows bw_mhz and
       peaking_db at five frequencies, and the logic-bench cases with the DCO gain x0.7 and x1.4.
   * - R2
     - Inverter delay moves by 2.2 to 2.7 from slow to fast. A 10-bit DTC of 750 ps at fast has an LSB of
       1.5 ps or more at slow, and 1.2 ps at slow leaves 605 ps at fast, below 641 ps.
     - high
     - 11-bit DTC, 750 ps or more at fast, LSB of 1.0 ps or less at slow, INL budgeted in ps per corner.
     - Covered: the dtc bench prints range_ps, lsb_ps and inl_ps at tt, slow and fast (797 ps at fast,
       0.735 ps at slow). The crossings ss -40 C and ff 125 C at 1.14 V were run once outside CI: range and
       launch hold, but INL grows to 4 and 8 ps there (open, in ``signoff/pending``).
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
     - Covered on the schematic: the mmd_stream bench prints the sampler slack, the highest input frequency
       with the right count and every cycle's count errors at tt, slow and fast. Pending: the same on the
       extracted cells.
   * - R5
     - Writing the frequency word from 25.00 to 25.04 while locked slews the integral path at about 0.5 ppm a
       cycle and slips 57 cycles.
     - high
     - Every write goes through the sequencer, is applied whole, drops the lock flag and re-acquires from gear
       0, with a band refine when the target leaves the band.
     - Pending: sequencer and logic-bench write cases (25.04, 25.50, 26.24, and a Ki write).
   * - R6
     - The divider free-runs during band search, so the loop closes up to 4 ns off, the gears halve before
       the phase is pulled in, and about 40 % of random starts never lock.
     - high
     - Divider restarted on a CKREF edge when the loop closes; gears step on the sign balance.
     - Covered in part: the logic releases the divider's restart on a CKREF falling edge and trims its first
       count, and the transistor loop starts that way; gears step on the sign balance. Pending: the model's
       cold start swept over phase and frequency error, and the logic-bench case closing 3.9 ns off.
   * - R7
     - A count check of plus or minus one over a window passes a loop that slips once a window.
     - medium
     - A never-cleared reference-minus-FB count read on CKL, so one slip drops the flag; a fine code within Kp
       of either end is flagged.
     - Pending: lock detector and its logic-bench cases (1/(2W), 1/W, 2/W beyond the fine range; 10^5 clean
       cycles).
   * - R8
     - The divider bench ran modulus changes the MASH never makes and missed 23 to 24, which flips every P bit
       and both group bits; a transient group can fire the wrong reset and cut FB, the logic clock.
     - medium
     - Gray-coded group select registered with P; benches drive the MASH's own streams and every cross-group
       pair both ways at 3.12 and 3.28 GHz.
     - Covered: the logic registers a Gray group with P; the mmd bench (8 mismatch samples) and the
       mmd_stream bench (the MASH's own streams from the project's RTL in d_cosim) run at every corner.
   * - R9
     - Devices are silent in transient, so a transistor phase-step response can't see the BBPD gain; trap at
       6 ps also pulls the tank about 1200 ppm low, so presets from another step start tens of LSB off.
     - medium
     - bbpd bench measures the gain under seeded PWL jitter; the loop deck carries seeded reference timing noise;
       every bench that feeds the loop runs at its time step.
     - Covered in part: the bbpd bench measures the slope at every corner (within 6 % of 0.8/sigma); the
       loop bench fits its presets at its own step and carries seeded reference noise. Pending: the noise
       sized from the corner's .noise, and step_error_pct from the model.
   * - R10
     - A DTC register clocked on the wrong edge changes no static figure, so no row moves and the planted
       fault can't be caught.
     - medium
     - The planted DTC fault is two bits' capacitors swapped, which moves the spur row; the dtc bench launches
       a code every cycle at the CKL instant at both duty extremes.
     - Covered in part: the dtc bench launches a code every cycle at both duty extremes at every corner and
       prints launch_errors. Pending: the fault entry with the spur row.
   * - R11
     - Benches share no results, so the loop repeats fits and faults rerun rows at every corner; the critical
       path passes 35 minutes.
     - medium
     - A CPU table per bench, the loop bench fitting only DCO gain, DTC gain and BBPD, and the two-run form at
       any corner over 30 minutes.
     - Covered in part: each bench's CPU time at tt is in the README. Pending: the fault entries and the
       model fit, which are not built.
   * - R12
     - Trap at 50 steps a DCO cycle runs the tank about 1300 ppm slow, and a 1 % change of the step pattern
       from cycle to cycle moves FB by a whole proportional step of the tracking gear.
     - high
     - Measure the simulator's open-loop FB spread at fixed codes, run the lock test at a gear whose step is
       ten times that spread with reference noise near the step, and fall back to the two-run form where no
       step meets both.
     - Covered in part: the loop bench measures the open-loop spread in its pilot run, runs at a gear at least ten times
       above it (20, 10.3 and 28 times at tt, slow and fast) and prints its own rate. Pending: the quarter-step comparison run.
   * - R13
     - Cold start at slow from one reset DTC gain for all corners, the real DTC 40 % off: the MASH residual
       reaches the BBPD as about 51 ps rms, the sign autocorrelation goes negative, and the gain control
       drives Kp to its minimum, so frequency settling stalls until the LMS converges.
     - high
     - A fast-step LMS runs first and the gain control is frozen until it converges; every cold-start model run
       starts from the same reset DTC gain at all corners and counts this time in the 20 us.
     - Pending: LMS, gain control and the model's cold-start sweep.
   * - R14
     - Locked with the flag set, the DCO or the divider stops. FB stops, CKL stops, and the flag and any
       pending handshake freeze, so the PHY keeps seeing lock with no clock.
     - high
     - A watchdog on CKREF clears the lock flag, aborts a pending handshake and restarts the sequencer when
       FB has not toggled for a few reference cycles.
     - Pending: lock detector, sequencer, and a stopped-FB case in the logic bench.
   * - R15
     - Locked at 3.150 GHz at -40 C at mid fine code, a write to 3.195 GHz (+1.43 %) stays inside the fine
       range, so no refine runs; the loop locks about 45 codes from the end and warming to 125 C saturates
       the fine code.
     - medium
     - A write runs the band refine unless the target lies within about one coarse step of the band's centre.
     - Pending: sequencer, and a logic-bench case that drifts the DCO over the full temperature range after a
       write.
   * - R16
     - The first DIV2/3 cell counted right only up to 3.39 GHz at slow, while the top band reaches 3.56 GHz
       there and band search visits about 3.4 GHz. A divider that drops pulses reads a high frequency as low,
       so band search and acquisition run away upwards.
     - high
     - The first cell resized so that the schematic with wire loads counts right to 4.0 GHz or more at slow;
       3.6 GHz on the extracted cells at every corner (the drawn divider's locked rows).
     - STATUS_R16
   * - R17
     - The lock test's frequency criterion passed at tt with 44 ppm against 50 ppm, while the drift fitted over
       16 noisy cycles carries about 25 ppm rms of its own, so any change to a block could flip lock_typical.
     - medium
     - The drift is judged over a longer hold window, and its own noise is printed beside it.
     - STATUS_R17
   * - R18
     - CI used 148 CPU minutes on a clean clone. A 2-core machine must still finish within 120 minutes, and
       the model, logic, flow, drawn cells and faults would add about 70.
     - high
     - The whole of ``.ci/run`` is held to 180 CPU minutes: the mmd deck cut to about 1 minute a sample, the
       model bench to 5 minutes a corner, the loop bench to about 21, and faults aimed at short rows.
     - STATUS_R18
   * - R19
     - At gear 4 one differing sign puts the model and the transistor loop two steps apart, 21 to 30 % of the
       first error, so a cycle-by-cycle comparison fails a correct model and can flip between runs.
     - high
     - Compare what both runs share deterministically (the slew up to the first sign change, the hold
       window's mean and rms) with the model averaged over several seeds.
     - STATUS_R19
   * - R20
     - A write from 25.00 to 26.24 lies beyond the fine range and needs a band refine, during which FB falls
       about 15 cycles behind the reference. A case that asks for no slip on every write fails on every run.
     - medium
     - Writes that need no refine must not slip. Writes that refine drop the flag at the write, claim no lock
       until relocked, relock within 20 us and never slip after the flag returns.
     - STATUS_R20
   * - R23
     - The CI lock test ran at N + alpha = 25.6 only, at a fixed gear 4 whose step was only 10.3 times the
       simulator's spread at slow, with the first error placed from a BBPD flip point that the pilot can
       misjudge by 160 ps. Run at the ends of the range, the bench failed twice.
     - high
     - The gear is chosen from the pilot's spread (a step of 15 spreads or more), the first error is placed
       without the flip point, and the end words 24.96 and 26.24 run at every corner by a make target.
     - STATUS_R23
