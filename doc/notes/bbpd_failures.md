# BBPD: problems met

**Single-ended input against mid-rail.** The first cut compared FB with a 0.6 V reference from a resistor divider. The reference side conducts weakly, so FB still won when it arrived 50 to 90 ps after CKD. We now compare FB with its own complement.

**Latch loading the sense nodes.** With the NAND latch driven straight from the StrongARM outputs, an ascending skew sweep put the threshold about 4 ps away from where a shuffled run put it. The latch's input capacitance depends on its state, so each decision favoured the previous one. Two small inverters now isolate the sense nodes, and a NOR latch follows them because the buffered set and reset are active high.

**Sense output floating after the decision.** FB keeps rising after CKD, so the inputs swap soon after every decision. A late decision then lost its pull-down path, and the low output drifted to 0.5 V while the latch read both inputs as half asserted. An always-on 0.3 um device between the inner nodes keeps a path to ground.

**Floating tail.** Between decisions the tail charged through the input pair to a level that depends on how long CKD stays low. The threshold moved by 1.5 ps between 2 and 8 ns cycles, and in the loop CKD's low time changes with the DTC code. The tail is now precharged to vdd.

**Slow delay chain.** Delaying FB with 0.37 um inverters gave slow edges into the pair, with a gap where both input devices were off, and decisions took over 500 ps even with large skews. The chain is now minimum length, and the complement is taken after the true input so the two overlap. The offset is trimmed with the tail width instead.

**Edge times rounded in the PWL files.** The jitter generator first wrote times with six significant digits, which is 1 ps at 1 us, so late in a long run the 0.3 ps jitter was rounded away and the decisions scattered. Times are now written with twelve digits.

**Time step.** With a 20 ps maximum step, about one decision in 600 came out 0.5 ps off at fast. Tightening reltol to 1e-4 made the sweeps non-monotonic. The bench uses a 10 ps maximum step, and it reports how many jittered decisions are out of order with the effective skew.

**Figures printed with the bench prefix.** The command bench first printed `bbpd.gain_error_pct = ...`, and signoff reported that no figure was printed. It prints the bare name, and signoff adds the bench name.

**Driver mismatch read as detector offset.** The first mismatch deck drove every copy through a drawn sg13g2_inv_1. With mismatch on the drivers alone the offsets at the pins still spread by 0.95 ps, because a driver's mismatch changes the CKD slope and with it the sampling instant, which the pin crossing doesn't see. The mismatch deck now drives each copy through the kit inverter's devices with mismatch turned off, since the DTC and the re-timer carry their own.

**Offset spread set by the tail.** Four mismatch samples spread the offset by about 4 ps, and one gave +6 ps. Gate offsets of 20 mV, one device at a time, showed that the minimum-length tail moved the threshold by 0.125 ps per mV, because its Vt moves the sampling instant and nothing on the FB side follows it. The regeneration NMOS came next at 0.1 ps per mV, ahead of the input pair. The tail now has four times the area and the pairs two to three times, which narrowed the spread from 2.5 to 1.5 ps at tt and from 3.9 to 2.4 ps at slow. A longer tail also samples later at slow than at tt, so the nominal offset now spans +4.2 to -4.7 ps over the corners.

## Larger tail broke the resolution run at slow

With the sizes of attempt 3 (commit 3f42f50) the model bench stopped at slow in the whole `.ci/run` of commit
e0845e1 (2026-12-23) with "signs [1, 0, 1, 0, 1, 0, 1, 1] do not follow the skews [1, 0, 1, 0, 1, 0, 1, 0]". The
resolution run clocks the cell every reference period at skews of both signs around the threshold that single
decisions found, and at the smallest skew below it the cell still answered as in the cycle before. The bbpd bench
had judged attempt 3 only at fixed skews, one decision a run, and the model bench had been run at tt alone. The
likely cause is the larger tail node, which no longer fully resets within the period at slow. The cell went back to
the sizes before the attempts, which pass the resolution run at every corner (whole `.ci/run` of commit ec78ef7).

