# DTC: problems met

**Bits spread over all stages.** The first cut split every bit's capacitor in four and put a quarter on each of four identical stages, so that all bits would see the same stage gain. The delay then bent by about 40 ps at mid code (INL 43 ps at tt). The stage itself is linear in its load, but the inverter that follows a slow node lags it by roughly the square root of the ramp time, and with every bit on every node that curve appears in the code. Each stage now carries one bit (c10 is two equal stages), so the bits add, and the curve only sets each bit's own step, which the capacitor width trims.

**MIM capacitors.** With kit MIM capacitors switched by NMOS devices, the range moved from 829 ps at fast to 2202 ps at slow, a ratio of 2.66, because the MIM spreads by 10 % either way on top of the transistors. An LSB of 1.0 ps at slow would then have allowed only 750 to 771 ps at fast. NMOS gate capacitors follow the drivers and give a ratio of about 1.9 (794 ps at fast, 1498 ps at slow). All bits must use the same kind of capacitor, because a MIM bit and a MOS bit drift apart by the MIM's spread.

**Floating switched capacitors.** A capacitor switched to ground by an NMOS device floats when the bit is off. At slow, leakage through the narrow switches of the small bits pulled the floating plate down while the node was high, so an off capacitor still loaded the edge and c0 gave only 0.37 of its step. The gate capacitors now have their source and drain driven to vss (on) or vdd (off) by a small inverter for each bit, so no node floats and nothing is remembered from one cycle to the next.

**Strong LSB stage.** The five small bits sit on a stage with a stronger driver, so that the LSB capacitor stays above minimum width. With a three-times driver fed by a normal follower, that stage drifted by 4 % against the others between corners (about 1.2 LSB at every 32-code step). The stage is now an exact double of a weak stage: driver, follower, wire and the load after the follower are all twice as large, and the drift is gone.

**Slow register output.** At slow the c10 slave node carried 85 fF of driver gates through a minimum slave stage, and c10 switched during the falling reference edge. The first edge after c10 turned on came 0.5 ps off its static delay, and 0.12 ps after the slave stages of the top bits were widened. Both runs used the default reltol, so part of that difference may have been the Newton error described below. The register now keeps every stage ahead of the slave at minimum size and drives the bit drivers from a static buffer after the slave, 2, 4 and 8 times wider for c8, c9 and c10.

**Newton tolerance.** A 1 ns pulse on the c10 pin, which the register does not capture, moved the next edge by 0.6 ps at slow, and so did the launch at 60 % of the period. A dummy source with the same corners moved it by only 0.13 ps, and a 2 ps step did not help. At the default reltol of 1e-3 about 1 mV of Newton error stays on the slow stage nodes. With reltol 1e-4 the same pulse moves the edge by 0.05 ps, so the bench uses 1e-4. The closed-loop deck will see this error too.

**Launch delay of the bench flip-flops.** The XSPICE d_dff adds its own output delay (1 ns by default) on top of clk_delay, so the first bench launched codes 5.9 ns after CKD instead of 4.8 ns. Its rise_delay and fall_delay are now set to 1 ps.

**Floating latch nodes.** The first register was dynamic: the slave node floats while CKD is low and the master node while it is high. At ss and -40 C (the slow and cold crossing) the bench's operating point did not converge, although the DTC alone, each kit inverter alone and the bench without the reference buffer all solved. Weak keepers (0.15/0.5 um) on both latch nodes make the register static, and the operating point now solves.

**Pulse reference at slow.** With a pulse source for the reference, the slow run stopped with "timestep too small" at the corner of a reference edge, and moving the edge by 0.3 ps moved the stop with it. A sine reference squared by the kit drivers runs through.

**Small stages drifting at the crossings.** With the widths trimmed at tt, the smaller stages gain 4 % on the three U stages at ff, 1.14 V, 125 C and lose 2 % at ss, 1.14 V, -40 C, which gives an INL of 8.30 and 4.16 ps there. Each small stage starts from a nearly empty node, where the follower's lag bends the delay most steeply, while a U stage spans the whole curve, and the bend's steepness moves with temperature and process. A trim of the widths can only suit one of the two. Giving every stage a U stage's 512 LSB of gate, partly held on and partly held off, makes the stages track (0.51 and 0.86 ps), but it adds 0.9 ns of delay at slow, which the model bench's weight run and the loop bench's DTC fit do not allow. The netlist keeps the trimmed stages for now (Reference buffer and DTC, Attempts at the crossings).

**Matched stages too slow for the benches.** The matched DTC took 4.29 ns from its input to CKD at slow and full scale. The model bench's weight run at slow then stopped with "a CKD edge does not follow its own reference edge", since it expects CKD within 4 ns of the reference edge. The trimmed stages take 3.41 ns, and 2.85 ns at code 1280, where the loop bench's DTC fit allows about 3 ns.
