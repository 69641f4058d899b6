# Logic and d_cosim: problems met

**Constant outputs never reach ngspice.** The band code was first a plain assignment of the preset. Its value is set at time zero, before the d_cosim shim watches the outputs, and it never changes afterwards, so ngspice kept the initial zero and the behavioural DCO ran 8.8 % low. The band is now a register loaded from the preset on CKREF while restart is asserted, and every output of loop_logic changes at least once after reset.

**A reset edge at time zero is lost.** A reset input that starts low has no falling edge for `always_ff @(... or negedge rst_n)` to see, so the flops stayed unknown. The d_cosim shell (loop_cosim) adds a 1 ps internal reset pulse after time zero, and the Icarus benches start the reset from an unknown value.

**Verilog delays under d_cosim.** The first behavioural DTC was a Verilog model with `ckd <= #(delay) 1'b1`. Icarus then produced output for a time that ngspice had already passed, d_cosim truncated the step, and later step rejections left Icarus ahead of ngspice ("time reversal in Icarus Shim VPI"). Inputs inside that window (up to 7 ps) were applied late. The DTC is now built from XSPICE gates with fixed delays, and the Verilog under d_cosim holds no delayed assignment, so every output follows an input event.

**One Icarus a process.** A second d_cosim instance with simulation="ivlng" fails with "This VVP simulation has already run and can not be reused", because libvvp is loaded once. Every Verilog part of a deck (logic and behavioural divider here) sits in one top module.

**`$isunknown` on a concatenation.** Icarus 13 returned 1 for `$isunknown({modulus, residual})` with both vectors known. The benches test each vector on its own.

**Divider pipeline one cycle off.** In the transistor loop the DTC and the divider were out of step. The transistor divider's cells read P before TO_RT, so a P registered on an FB rising edge is counted from the next FB rising edge, one FB cycle later than the behavioural divider assumed (it took P on the second CKV edge after FB rose). The DTC then cancelled each MASH step one reference edge before the divider moved FB, which leaves the MASH phase (up to about one DCO period) at the BBPD. The residual now waits one more CKL (residual_delayed) before the DTC path, and the behavioural divider takes P as FB rises, like the transistor one.

**Moduli read after the FB edge.** After that change the behavioural bench still read P just after each FB rise to find the count of each period, which is now the next period's value. The open-loop FB spread came out as 279 ps instead of below 1e-9 ps. benches/logic_loop.py now reads P just before each FB rise.
