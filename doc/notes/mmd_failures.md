# Divider design failures

## First divider cell too slow at the slow corner

The first cut of the first DIV2/3 cell used the four TSPC latches of the classic cell, with the modulus output (to_rt) taken from the latch that is open while CKV is low. At slow (ss, 1.14 V, 125 C) a kit FO4 inverter takes about 105 ps, so that latch had to fall within half a CKV period after fo fell, and it did not. At 3.3 GHz the modulus pulse stayed high into the next CKV high phase and the cell swallowed twice (N = 17 counted 18), and at 2.5 GHz it already miscounted.

We replaced the cell with two TSPC flip-flops on the rising CKV edge. The modulus flip-flop takes fo and mi, which settle a full period ahead, and the prescaler flip-flop swallows when both p and the modulus output are high. A latch-delay model of the chain now counts right for every N with latch delays up to 0.8 of a CKV period, and to_rt moves on the rising edge, so the sampler gets a full period.

## Modulus output pulled down by coupling

In the TSPC modulus latch the output floats while the latch is closed. When the clock turned on the stack below it, the gate-to-channel charge of the transistors that the output drives pulled it from 1.13 V down to about 0.7 V (mo2 at slow), and the first cell then read the wrong modulus cycle.

We now put the net that must not move at the bottom of each stack and the clock or the early-switching input on top, so the nodes next to its gate are already at ground when the clock edge comes. Widening the output stage of the second cell's modulus latch also restored its full swing within the clock-low window.

## Restart did not park the first cell at slow

Restart discharges the precharged node of the first cell's prescaler on every CKV high phase, so that fo parks low. With a 0.3 um device the node only fell to about 0.5 V at slow, fo crept up to 1.1 V and clocked the second cell during restart, so the release no longer started from a known state.

The restart device is now as wide as the evaluate device next to it (2.5 um). At every corner the first FB edge then comes a fixed 18 CKV cycles after restart falls, give or take the CKV phase at release.

## Group reset too late where the state ripples through cell 3

The re-timer fires its reset when out1 falls while out4..out2 show the chosen state. For N 23 to 25 that state is entered through a change of out3, which arrives about 400 ps after out1 rises at tt and later at slow. At tt the overlap with the out1 low window was too short to pull the clear node down, so FB never fell, and at slow the clear slipped one out1 period (duty 58 to 60 %).

The late reset is now armed instead: a small TSPC flip-flop on out1 rising takes the early state (110, entered through out2 only) and fires the reset one out1 period later, two CKV cycles after the early one. The state decode also uses the cells' own complementary nodes (fob2) so it needs no inverters. At slow the duty came back to 48 to 52 %.

## FB glitch after a short clear pulse

The clear pulse lasts only while out1 is low and the state matches, about 200 ps at slow. The first version reset the hold latch and the output flip-flop through an extra inverter, and the pulse ended before q7 was forced high, so FB rose again for part of a cycle (duty readings of 4 %).

FB is now a NOR of q7 and the clear itself, so it falls on the clear at once. The hold latch is cleared by the AOI output directly, and q7 is held high by the cleared hold latch rather than by the pulse, so a short pulse is enough.

## Group select latch raced the word that FB loads

The re-timer first held g0, g1 and p1 in latches that were open during the sampler's output pulse. That pulse ends on the same CKV edge that raises FB, and FB loads the next word in the logic, so the latches closed only about 80 ps before their inputs changed (the bench's read_clear figure).

The latches are now open while to_rt is high, so they close one CKV period before FB rises. The nearest read of any P or select bit is now one CKV period (about 320 ps) from the FB edge that loads the next word.

## Kit flip-flops slowed the divider bench

Loading P and g through six kit flip-flops (sg13g2_dfrbpq_1) clocked by FB made the 30 ns test deck take 46 s instead of 27 s without them. Kit latches (sg13g2_dlhq_1) that open while FB is high take 39 s and change P on FB rising just the same, because the words switch only while FB is low. The bench now uses the latches, and the modulus order was shortened to nine cycles at each frequency.

## Re-timer path short of a quarter period at slow

The first mmd_stream run at slow left 67 ps (22 % of a 3.28 GHz period) between the hold latch reaching the output flip-flop's first stage and the CKV edge that takes it, against the 25 % that the plan asks for. The sampler's output pull-down was a 1 um stack and the hold latch's set side 0.8 um. With a 2 um stack, a 1.5 um set device and a 1.5 um first stage in the output flip-flop, a direct run of the 26.24 stream at slow gave 148 ps (48 %).

## Highest count frequency short of 1.25 times the top band at slow

This note describes the first cell as it stood before the changes above. The plan asks the first cell to count right up to 1.25 times the top band, 4.1 GHz at slow. The chirp in mmd_stream counts right up to 3.40 GHz at slow (4.69 GHz at tt, 5.39 GHz at fast), which is only 1.03 times the slow top band of 3.3 GHz. Three designs were tried. The classic four-latch TSPC cell, even with its latches upsized, miscounted at 2.5 GHz at slow (see the first note). The two-flip-flop cell that is in use now reaches 3.40 GHz. Widening the precharge stacks of both flip-flops (2 and 3 um instead of 1 and 2 um) made it worse, with no correct count at 3.5 GHz, because the extra gate load landed on fo and on the second cell's modulus output.

At 3.5 GHz and slow the modulus flip-flop's first stage does not recharge within the CKV low phase, which the bench's inverter pair leaves at about 43 % of the period (120 ps), so to_rt stays high for two CKV periods and the cell swallows twice. A kit FO4 inverter takes about 105 ps at this corner, so a 4.1 GHz half period is a little over one FO4, less than a TSPC stage with a two-transistor stack needs. The figure stays an open miss, with 3.40 GHz as its best value.

## Wider first-cell gates made the re-timer lose FB

The first attempt at design review R16 widened the modulus flip-flop's clocked pull-up (p11, p12 to 2.5 um) and the fo pull-down (n30 to 3 um). On a fixed-N chirp at slow (N = 28, 3.0 to 4.6 GHz) FB stopped at 3.45 GHz and stayed high. The extra gate load on fob slowed out1b, the clear pulse shrank to about 200 ps, and the hold latch's 0.8 um pull-down took hold only to 0.65 V, so q7 never went high and FB rose again after each clear (N = 28 counted 16, then 141).

The hold latch's clear side is now 1.5 um (n6aa, n6ab, p6bb), and p76 1.5 um, so a clear of one CKV period at 3.6 GHz clears it fully.

## FB edge more than a CKV period after its launching edge

With the hold latch fixed, the chirp at slow read 26 for N = 25 from 3.6 GHz, while to_rt was still 25 CKV periods apart. FB crossed half supply 211 ps after its CKV edge at 3.2 GHz and 255 ps at 3.6 GHz, so above about 3.6 GHz it landed after the next CKV edge, and the count, which takes the last CKV edge before FB, read one too many. The q7 pull-down was three 2 um devices with the clock in the middle, and the FB gate two 3 um PMOS into 17 fF.

The clock device now sits next to q7, so the nodes below it are already at ground when CKV rises, the three devices are 3 um and the FB pull-ups 4 um. FB follows its CKV edge by 150 ps at slow and 3.2 GHz.

## Modulus flip-flop missed the CKV low phase

At 3.4 to 3.6 GHz and slow, x1 (the modulus flip-flop's first stage) reached only 0.7 V in the CKV low phase after to_rt rose, y1 discharged halfway and to_rt stayed high for a second period, so the cell swallowed twice. Its input fo fell late, behind the 15 um of clock gates of the second cell and the re-timer on the same net, and the 1 um clocked pull-up was slow to lift x1. The prescaler's y node also recharged only to 0.8 to 1.0 V, so fob fought its pull-up and sat near 0.3 V.

A local inverter (fol) now drives x1's stage alone, the x1 pull-up is 3 um, y's precharge 2.5 um and y1's 1.5 um. On a fixed-N chirp at slow the first cell then kept its count to about 3.8 GHz at N = 25.

## Re-timer sampler slips a CKV period near 3.7 GHz at slow

With the first cell at 3.84 GHz the sampler became the limit. At 3.67 GHz and above, to_rt (launched about 125 ps after its CKV edge) was not yet through the sampler's first stage when the next CKV edge came, FB moved one CKV period late and the count read one high. The sampler's input NMOS went from 0.8 to 2 um and the to_rt driver from 1.5 to 2.5 um, which lifted it to about 3.8 GHz.

The bench's CKV plays a large part here. At slow the inv_2 and inv_8 pair gives CKV rise and fall times near 100 ps above 3.5 GHz, close to a sine. With an inv_4 in place of the inv_2 (closer to the clock buffer's 8 and 4 um third stage) the same cells kept the sampler in time to 4.06 GHz and FB 169 ps after its CKV edge at 3.94 GHz. The benches keep the inv_2, so the figure stays conservative.

## Prescaler toggle loop short of 4.0 GHz at slow

At a fixed 3.85 GHz and slow the prescaler flip-flop holds fo high for two periods once a cycle. fob falls only during CKV high through two 2.5 um NMOS and drives about 13 um of gates, so it reaches 0.3 V late, and x (which can rise only while CKV is low) gets to 0.75 V. Three changes made it worse: a 3.5 um fob pull-down (a deeper fob dip on the next rising edge, while y is still discharging), a second third stage that drove the fo inverter alone, and 3 um x pull-ups. This limit stays open.

## Divider bench with a stepped sine source miscounted at slow

To cut the mmd bench's CPU time, the pulse source gave way to a sine of stepped frequency, which has no breakpoints and needed 4400 time points instead of 11 500. With a 50 ps step ceiling the slow corner miscounted from the first FB cycle on. With 20 ps, and with a tanh-shaped sine of 18 ps edges, it still counted N + 1 at 3.28 GHz, where the old deck with a 6 ps ceiling counts right. The breakpoints of a pulse source keep the time steps short at every CKV edge, and the bench keeps it, with a 50 ps ceiling.

## Restart release on a CKV edge

The first one-transient deck released restart at 2.0 ns, within 20 ps of a CKV edge at tt. The first FB edge then followed CKV edge 23 instead of 24, the frequency step fell one period into an FB cycle, and the measurement stopped on a cycle that mixed the two periods. Restart is now released at 2.1 ns, about 80 ps after one edge and 240 ps before the next.

## Early clear too short near 3.55 GHz at slow

With the faster first cell and FB path, the sweep at slow lost the FB edge of an N = 28 cycle at 3.64 GHz, and fixed-N chirps lost N 27 and 28 from about 3.55 GHz. The clear is out1b high while the 110 state holds, and the state comes through cell 2, fob2 and a three-high NAND late in the out1b window, so the pulse shrinks to about 150 ps and reaches only 0.8 to 1.0 V. The hold latch then falls only to 0.75 V and FB rises again. Wider decode devices (NAND 2 um, select gates 1 um, clear driver 3 um) moved the failure from a lost edge to an extra one at the same frequency, and a direct 2 um clear device on hold did not lift it either. The cure is a clear that does not depend on the overlap of two edges, such as an early arm taken on out1 like the late one. Such an arm is now in place (see the last two notes), and the chirp at slow keeps every FB edge on time up to 3.89 GHz.


## Extra FB edge in the early clear at slow with mismatch

With all four cells drawn and extracted, two of the eight slow mismatch samples of the mmd bench put an extra FB edge into cycles of N 26 and 27 at 3.28 GHz (sign-off run of commit ce68fab), and the post script stopped on the loaded order. In the early-reset mode the state follows the 110 match, which now comes about 0.4 CKV periods after out1b rises, so clrb dips for only about 140 ps. holdb rose too slowly on it, the hold latch did not flip before clrb returned, and FB fell for a moment and rose again. The next out1b window cleared hold. Doubling the holdb pull-up on clrb and the hold pull-down stack (1.5 to 3 um) made the latch flip on that pulse in a direct run of the failing sample.

With that change all eight slow samples count right (`signoff sim signoff/hemclock.toml mmd --corner slow`, 2026-12-22), but in one of them the first clear still misses and the second one clears hold, two CKV periods later, so duty_high reads 59.26 % against 60. The race itself, a match that comes late in the out1b window, stayed until the change in the next note.

## Early clear raced its own match

In the early mode the clear fired on out1b high while the live 110 match held. The last input of that match is out4, from the static fourth cell, and it rose only about 0.47 CKV periods before out1b at slow and 3.28 GHz. The NAND3, the match inverter and the select then took about 0.6 periods more, so the state reached the clear stack 0.15 periods after out1b rose with nominal devices and about 0.4 periods after it in the worst mismatch sample. That sample needed the second out1b window, and duty_high read 59.26 % against 60 (`signoff sim signoff/hemclock.toml mmd --corner slow`, 2026-12-23, 01:12 UTC, commit 612c069).

The fix takes the early state from the arm, which is registered on out1 rising half an out1 period before the clear, and moves out4 out of the match into the clear stack, where it gates the clear directly. In the early mode the arm takes out3 alone, which is first set on 011, one out1 period ahead of 110. In the late mode it takes out3 with out2b (110). out4 is low during the earlier states of the same kind, so they cannot fire. The match inverter, the NAND3 and the select after the arm are gone, and the match sits in the arm's first stage. The cell has 74 devices instead of 77.

| figure, slow | before | after |
| --- | --- | --- |
| mmd.duty_max_pct over 8 samples | 53.84 to 59.26 | 53.89 to 54.01 |
| duty.duty_n27_pct, nominal | 51.55 | 50.10 |
| retimer.fmax_ghz | 3.65 | 3.65 |

The figures before come from the runs of commit 612c069 named above and the sign-off run of commit ec78ef7, and those after from the runs of commit 2985f55 in "Multi-modulus divider and re-timer", section Results.

## Early arm lost FB near 3.85 GHz at slow

The first version of the fix made the arm take out3 with out2 in the early mode, through a separate NAND2 and the old arm, on commit 6a77a14. All eight slow mismatch samples of the mmd bench then read duty_max 53.94 to 54.00 % (`signoff sim -j 2 signoff/hemclock.toml mmd --corner slow`, 2026-12-23, 01:28 UTC), but the retimer chirp at slow lost FB in an N = 28 cycle at 3.85 GHz, and retimer_fmax fell to 3.56 GHz against 3.6 (`signoff sim signoff/hemclock_divider.toml retimer --corner slow`, 2026-12-23, 01:35 UTC). Two things came late at that frequency. The NAND2 and the arm's two-high PMOS first stage left xm barely set when out1 rose, so armed rose only 1.3 CKV periods later, and out4 rose with out1b, so clrb fell only to 0.41 V before out1b fell. No later state set the arm while out4 was high, so FB stayed high.

Merging the match into the arm's first stage (commit 73f1ff6) set the arm 0.7 periods ahead of out1b, but out4 still came too late and the figure stayed at 3.56 GHz. With the arm taking out3 alone in the early mode, 110 sets it once more and the next out1b window clears FB. The chirp then kept every edge on time up to 3.89 GHz and retimer_fmax read 3.65 GHz again (same command, 2026-12-23, 01:57 UTC, commit 2985f55).
