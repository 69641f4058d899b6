# Logic and d_cosim: problems met

**Constant outputs never reach ngspice.** The band code was first a plain assignment of the preset. Its value is set at time zero, before the d_cosim shim watches the outputs, and it never changes afterwards, so ngspice kept the initial zero and the behavioural DCO ran 8.8 % low. The band is now a register loaded from the preset on CKREF while restart is asserted, and every output of loop_logic changes at least once after reset.

**A reset edge at time zero is lost.** A reset input that starts low has no falling edge for `always_ff @(... or negedge rst_n)` to see, so the flops stayed unknown. The d_cosim shell (loop_cosim) adds a 1 ps internal reset pulse after time zero, and the Icarus benches start the reset from an unknown value.

**Verilog delays under d_cosim.** The first behavioural DTC was a Verilog model with `ckd <= #(delay) 1'b1`. Icarus then produced output for a time that ngspice had already passed, d_cosim truncated the step, and later step rejections left Icarus ahead of ngspice ("time reversal in Icarus Shim VPI"). Inputs inside that window (up to 7 ps) were applied late. The DTC is now built from XSPICE gates with fixed delays, and the Verilog under d_cosim holds no delayed assignment, so every output follows an input event.

**One Icarus a process.** A second d_cosim instance with simulation="ivlng" fails with "This VVP simulation has already run and can not be reused", because libvvp is loaded once. Every Verilog part of a deck (logic and behavioural divider here) sits in one top module.

**`$isunknown` on a concatenation.** Icarus 13 returned 1 for `$isunknown({modulus, residual})` with both vectors known. The benches test each vector on its own.

**Divider pipeline one cycle off.** In the transistor loop the DTC and the divider were out of step. The transistor divider's cells read P before TO_RT, so a P registered on an FB rising edge is counted from the next FB rising edge, one FB cycle later than the behavioural divider assumed (it took P on the second CKV edge after FB rose). The DTC then cancelled each MASH step one reference edge before the divider moved FB, which leaves the MASH phase (up to about one DCO period) at the BBPD. The residual now waits one more CKL (residual_delayed) before the DTC path, and the behavioural divider takes P as FB rises, like the transistor one.

**Moduli read after the FB edge.** After that change the behavioural bench still read P just after each FB rise to find the count of each period, which is now the next period's value. The open-loop FB spread came out as 279 ps instead of below 1e-9 ps. benches/logic_loop.py now reads P just before each FB rise.

**LMS steps moved the loop's phase.** In the first directed run of hemclock_logic the lock flag came 8 us after the gears reached tracking, because the lock windows failed on their sign balance. The residual averages one period, so every LMS step of 2 LSB per period also moved the mean DTC code by 2 LSB, a phase ramp of about 1 ps a cycle that the tracking gear (0.12 ps a step at Kp = 4) can't follow. The DTC code is now shifted by the written gain minus the LMS gain, so the mean code stays put. The shift first pushed short residuals below code 0, where they were clipped and gave 17 ps errors in lock, so DTC_OFFSET now resets to 633, which puts the mean code at 1024.

**LMS fast step ended too early.** The first window whose steps up and down differed by 8 or less ended the fast step at a gain of 437 instead of 521, because the signs are noisy while the gain is still far off, and the slow step then took 10 us more. The fast step now ends after two such windows in a row.

**Refine stopped short.** A write from 25.6 to 26.24 (+2.5 %, about 4.5 bands) ended in band 22 with the fine code 0.8 % off centre, because the refine moved at most 3 bands and counted only twice. It now moves up to 7 bands, found by subtracting the nominal step once a cycle, and counts up to three times.

**Gain control target.** With a target correlation of 16/128 the directed testbench drove Kp to 1 within 6 us of lock, because with white BBPD noise the correlation stays near zero at any Kp. The reset target is now 0 with a dead band of 8, and the loop model is to map the register.

**CKL near a CKREF edge.** With the testbench's CKD 3 ns after CKREF, CKL came about 0.5 ns before the next CKREF edge, the Gray reference count was read on either side of it, and the lock detector saw slips that were not there. The testbench was wrong (the loop puts CKL about 5 ns after CKREF), but the detector needs CKL well away from the CKREF edges, which the notes now say.

**Testbench DTC one cycle early.** The first directed testbench delayed each CKD by the code present at the CKREF edge, while the DTC captures its code on CKD and uses it from the next edge. The cancellation was then one MASH step off and the LMS ran to 2134 LSB a period. The testbench now captures the code on CKD.

**Watchdog under a held divider.** The divider stream bench (now the retimer bench) holds the divider with its own restart while the logic runs in direct mode, and the logic's restart output goes nowhere. The first watchdog cleared the datapath whenever FB stopped for 8 reference cycles, so P would have jumped back to N_int there. The shell comparison with the divider held from outside for 40 cycles gave 5153 mismatches. In direct mode the watchdog now only drops the flag, and the comparison runs three such cases.

**PI filter path too long for CKL.** A first timing estimate at the slow corner (no placement, no buffering) put the sign-to-fine-code path at about 13 ns against the 6 ns of CKL: the gear's shifts, the integral's adder and its saturation, then the fine code's adder and saturation in series, with the variable Ki shift added to it here. The fine code now comes from one adder beside the integral's (the step enters with Ki), which the shell comparison shows to be cycle for cycle the same, and the estimate improved by about 2 ns. The shifts still need to be registered from the next gear before the flow can close CKL.

**Settings lost at power-up.** The whole transistor loop counted 16 CKV cycles a period, with P at 0, the fine code at 0 and the group select at 3, although the same shell in Icarus gave the presets. The transistor divider starts with FB high and pulls it low as soon as restart rises, a few picoseconds into the run and well before the first CKREF edge. That falling FB is a CKL edge, and the CKL side of the settings handshake took its first copy from the CKREF side's shadow, which was still at its reset value of zero. Nothing launches a handshake in direct mode, so the datapath kept the zero settings for the whole run. The Icarus benches had started FB low, which hid it. The CKL side now holds off its first copy while restart is high, so the first CKL after the release takes it. tb/power_up_tb.sv starts FB high and fails on the old handshake (fine code 0, no P of 9 or 10 at 25.6).

**Filter inputs set with FB rising.** Once the PI filter took its terms on FB rising, loop_logic_tb and the filter reference bench failed on the aid and dither checks (fine 1001 where 1003 was due). They set the aid and the dither in the same time step as FB rose, and the FB flop sampled them before the continuous assignments had settled. In the logic these inputs come from CKL registers, half a period ahead. Both benches now set them in FB's low half.

**No room for the dither on the proportional code.** The model's gain control dithered the proportional code by 3 units in the first-difference form, which swings it by 6 codes each way. At slow with 0.7 times the DCO gain Kp reaches 15, and 16 +- 15 already fills the 5-bit code, so the dither was clipped and the correlation read low. The dither is now one LSB of the fine code, which has room at any Kp.

**Drift case outran a lower Kp.** drift_after_write first failed with the flag dropped 25 us into the drift. The plant has only the BBPD's own noise, so the gain control lowered Kp from 4 to 2 (and later to 1) during the drift, while the drift rate had been set from the Kp read at its start. The drift then needed a quarter of the integral's slew, which puts the lock window's sign balance at its threshold. The case now sets the rate from the Kp in use every 64 cycles, at a sixth of the slew, so the drift takes 287 680 cycles where a fixed Kp of 4 took 192 848.

**A product cut to 13 bits.** The first registered DTC path wrote the product inside a concatenation, `{3'b0, residual[20:8] * gain_used}`. Operands in a concatenation are self-determined, so the product was only 13 bits wide, and synthesis removed the multiplier. The product now has its own 26-bit signal.

**The registered product missed 6 ns.** With the product written as one expression, the quick slow-corner mapping left an array-like reduction and a ripple carry between the CKL registers and the code register, about 1.5 ns too long. The product is now radix 4 from registered copies of the gain and three times the gain, summed with the offset in a carry-save tree, and finished by a carry-select adder in blocks of seven or eight bits.

**Rounding the written gain cost an adder.** DTC_GAIN was first rounded to 10.3, an incrementer in front of the offset and shift sum, which then missed 6 ns from the settings copy. The register is now cut to 10.3, which is exact for every gain that is a multiple of 1/8, the reset value included, and the offset and shift are formed in one sum.

**The start code on a CKL path.** Loading the code of one period into the code register at the first CKL put the settings mux and four adders on a CKL to CKL path. The port now shows that code until the second CKL, and the register starts with the first residual.

**Ki on FB rising left half a period.** The first attempt to take the gear's shifts off the CKL paths registered Ki, the fine step and the aid step on FB rising, from the gear and Kp that CKL had just set. That is cycle for cycle the same, but those registers feed the CKL registers, so the adders behind them got 3 ns instead of 6. In the quick estimate the fine code's worst path went from -5.2 to -6.2 ns. The terms are now registered on CKL from the gear and settings of the next CKL.

**A choice by the sign before the registers.** The next CKL's gear depends on the sign of this CKL when a window ends, and the first CKL-registered form selected the kept or raised gear's terms before its registers. Synthesis then shared one shifter and adder behind that select, which put them after the sign: -3.4 ns from early in the estimate. Both outcomes are now registered, with the choice in a flop beside them.

**One expression for the fine sums.** Writing each fine sum as one five-term expression, so that synthesis could build a carry-save tree, made the fine code's worst path -6.4 ns instead of -4.5 in the estimate. The form with the offsets summed first was kept.

**Equal restart flops merged.** The restart port's own flop and the handshake's restart take the same input and reset, and Yosys merged them even with a keep attribute on one always block (the port was then driven by the shared flop). Both always blocks now carry keep, and the flattened netlist holds both flops.

**The aid's clamp after the Ki sum.** To take the aid's adder out of series with Ki, the integral was formed as one three-term sum (integral, signed aid, plus or minus Ki) and clamped once at the end. When the aid alone would have clamped, the integral starts from full scale or zero, so the results are known (full scale or its complement of Ki going up or down, Ki or zero going down or up). The fine code then needed five-term sums and extra sums for the clamped cases, and the registered sums of Ki and the gear step gave way to registers of the step. In the quick estimate against commit 52ad735 (2026-12-23) the integral went from -4.16 to -2.93 ns and the registered sums' -3.58 ns disappeared, but the fine code went from -4.11 to -4.71 ns and the netlist from 11 145 to 11 489 cells. The filter was left as it was. A third form kept the fine code as before (the clamped aid, then one adder with the other terms summed first) and took only the integral's three-term sum and the step registers. The integral then reached -3.13 ns, but the fine code fell to -4.75 ns, because its offsets now added Ki and the step from the first CKL's shifts, and the netlist had 11 244 cells.

**Prefix adders rebuilt as ripple chains.** A second form wrote every sum of the filter as carry-save steps and a Sklansky prefix adder (a function in the RTL), kept the aid's adder in series and clamped each sum once. The netlist fell to 11 019 cells, but the fine code went to -7.31 ns and the integral to -6.80 ns. ABC with `-D 6000` sees no wires or buffers, judges these paths to meet 6 ns and recovers area, so the prefix adders came back as o21ai and a21oi ripple chains. The filter was left as it was. Adder architecture written in the RTL does not survive this mapping, so the gain has to come from fewer levels between registers.

**First-CKL terms dominate the shadow path.** In both forms above about 6 ns of the path from the shadow to the filter is spent before any adder, in the shifts of acq_step by gear_start and of the step by 10 - ki_shift that the first CKL after a release forms from the direct path. The SDC gives that path 8 ns, a CKREF period. It is still open.
**Band search testbench held in reset.** The first run of the band search's own testbench started rst_n low at time zero, which is the lost reset edge above, so the flops stayed unknown and every window read zero FB edges. The testbench now starts with rst_n high and pulls it low 0.5 ns in.
