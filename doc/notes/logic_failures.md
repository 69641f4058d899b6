# Logic and d_cosim: problems met

**Constant outputs never reach ngspice.** The band code was first a plain assignment of the preset. Its value is set at time zero, before the d_cosim shim watches the outputs, and it never changes afterwards, so ngspice kept the initial zero and the behavioural DCO ran 8.8 % low. The band is now a register loaded from the preset on CKREF while restart is asserted, and every output of loop_logic changes at least once after reset.

**A reset edge at time zero is lost.** A reset input that starts low has no falling edge for `always_ff @(... or negedge rst_n)` to see, so the flops stayed unknown. The d_cosim shell (loop_cosim) adds a 1 ps internal reset pulse after time zero, and the Icarus benches start the reset from an unknown value.

**Verilog delays under d_cosim.** The first behavioural DTC was a Verilog model with `ckd <= #(delay) 1'b1`. Icarus then produced output for a time that ngspice had already passed, d_cosim truncated the step, and later step rejections left Icarus ahead of ngspice ("time reversal in Icarus Shim VPI"). Inputs inside that window (up to 7 ps) were applied late. The DTC is now built from XSPICE gates with fixed delays, and the Verilog under d_cosim holds no delayed assignment, so every output follows an input event.

**One Icarus a process.** A second d_cosim instance with simulation="ivlng" fails with "This VVP simulation has already run and can not be reused", because libvvp is loaded once. Every Verilog part of a deck (logic and behavioural divider here) sits in one top module.

**`$isunknown` on a concatenation.** Icarus 13 returned 1 for `$isunknown({modulus, residual})` with both vectors known. The benches test each vector on its own.
