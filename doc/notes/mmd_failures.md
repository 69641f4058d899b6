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

The plan asks the first cell to count right up to 1.25 times the top band, 4.1 GHz at slow. The chirp in mmd_stream counts right up to 3.40 GHz at slow (4.69 GHz at tt, 5.39 GHz at fast), which is only 1.03 times the slow top band of 3.3 GHz. Three designs were tried. The classic four-latch TSPC cell, even with its latches upsized, miscounted at 2.5 GHz at slow (see the first note). The two-flip-flop cell that is in use now reaches 3.40 GHz. Widening the precharge stacks of both flip-flops (2 and 3 um instead of 1 and 2 um) made it worse, with no correct count at 3.5 GHz, because the extra gate load landed on fo and on the second cell's modulus output.

At 3.5 GHz and slow the modulus flip-flop's first stage does not recharge within the CKV low phase, which the bench's inverter pair leaves at about 43 % of the period (120 ps), so to_rt stays high for two CKV periods and the cell swallows twice. A kit FO4 inverter takes about 105 ps at this corner, so a 4.1 GHz half period is a little over one FO4, less than a TSPC stage with a two-transistor stack needs. The figure stays an open miss, with 3.40 GHz as its best value.
