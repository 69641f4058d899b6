# BBPD: problems met

**Single-ended input against mid-rail.** The first cut compared FB with a 0.6 V reference from a resistor divider. The reference side conducts weakly, so FB still won when it arrived 50 to 90 ps after CKD. We now compare FB with its own complement.

**Latch loading the sense nodes.** With the NAND latch driven straight from the StrongARM outputs, an ascending skew sweep put the threshold about 4 ps away from where a shuffled run put it. The latch's input capacitance depends on its state, so each decision favoured the previous one. Two small inverters now isolate the sense nodes, and a NOR latch follows them because the buffered set and reset are active high.

**Sense output floating after the decision.** FB keeps rising after CKD, so the inputs swap soon after every decision. A late decision then lost its pull-down path, and the low output drifted to 0.5 V while the latch read both inputs as half asserted. An always-on 0.3 um device between the inner nodes keeps a path to ground.

**Floating tail.** Between decisions the tail charged through the input pair to a level that depends on how long CKD stays low. The threshold moved by 1.5 ps between 2 and 8 ns cycles, and in the loop CKD's low time changes with the DTC code. The tail is now precharged to vdd.

**Slow delay chain.** Delaying FB with 0.37 um inverters gave slow edges into the pair, with a gap where both input devices were off, and decisions took over 500 ps even with large skews. The chain is now minimum length, and the complement is taken after the true input so the two overlap. The offset is trimmed with the tail width instead.

**Edge times rounded in the PWL files.** The jitter generator first wrote times with six significant digits, which is 1 ps at 1 us, so late in a long run the 0.3 ps jitter was rounded away and the decisions scattered. Times are now written with twelve digits.

**Time step.** With a 20 ps maximum step, about one decision in 600 came out 0.5 ps off at fast. Tightening reltol to 1e-4 made the sweeps non-monotonic. The bench uses a 10 ps maximum step, and it reports how many jittered decisions are out of order with the effective skew.

**Figures printed with the bench prefix.** The command bench first printed `bbpd.gain_error_pct = ...`, and signoff reported that no figure was printed. It prints the bare name, and signoff adds the bench name.
