# DTC: problems met

**Bits spread over all stages.** The first cut split every bit's capacitor in four and put a quarter on each of four identical stages, so that all bits would see the same stage gain. The delay then bent by about 40 ps at mid code (INL 43 ps at tt). The stage itself is linear in its load, but the inverter that follows a slow node lags it by roughly the square root of the ramp time, and with every bit on every node that curve appears in the code. Each stage now carries one bit (c10 is two equal stages), so the bits add, and the curve only sets each bit's own step, which the capacitor width trims.

**MIM capacitors.** With kit MIM capacitors switched by NMOS devices, the range moved from 829 ps at fast to 2202 ps at slow, a ratio of 2.66, because the MIM spreads by 10 % either way on top of the transistors. An LSB of 1.0 ps at slow would then have allowed only 750 to 771 ps at fast. NMOS gate capacitors follow the drivers and give a ratio of about 1.9 (794 ps at fast, 1498 ps at slow). All bits must use the same kind of capacitor, because a MIM bit and a MOS bit drift apart by the MIM's spread.

**Floating switched capacitors.** A capacitor switched to ground by an NMOS device floats when the bit is off. At slow, leakage through the narrow switches of the small bits pulled the floating plate down while the node was high, so an off capacitor still loaded the edge and c0 gave only 0.37 of its step. The gate capacitors now have their source and drain driven to vss (on) or vdd (off) by a small inverter for each bit, so no node floats and nothing is remembered from one cycle to the next.

**Strong LSB stage.** The five small bits sit on a stage with a stronger driver, so that the LSB capacitor stays above minimum width. With a three-times driver fed by a normal follower, that stage drifted by 4 % against the others between corners (about 1.2 LSB at every 32-code step). The stage is now an exact double of a weak stage: driver, follower, wire and the load after the follower are all twice as large, and the drift is gone.

**Slow register output.** At slow the c10 slave node carried 85 fF of driver gates through a minimum slave stage, and c10 switched during the falling reference edge. The first edge after c10 turned on came 0.5 ps off its static delay, and 0.12 ps after the slave stages of the top bits were widened. Both runs used the default reltol, so part of that difference may have been the Newton error described below. The register now keeps every stage ahead of the slave at minimum size and drives the bit drivers from a static buffer after the slave, wider for c8, c9 and c10 (3, 6 and 12 times since the drivers of the resistor chain grew).

**Newton tolerance.** A 1 ns pulse on the c10 pin, which the register does not capture, moved the next edge by 0.6 ps at slow, and so did the launch at 60 % of the period. A dummy source with the same corners moved it by only 0.13 ps, and a 2 ps step did not help. At the default reltol of 1e-3 about 1 mV of Newton error stays on the slow stage nodes. With reltol 1e-4 the same pulse moves the edge by 0.05 ps, so the bench uses 1e-4. The closed-loop deck will see this error too.

**Launch delay of the bench flip-flops.** The XSPICE d_dff adds its own output delay (1 ns by default) on top of clk_delay, so the first bench launched codes 5.9 ns after CKD instead of 4.8 ns. Its rise_delay and fall_delay are now set to 1 ps.

**Floating latch nodes.** The first register was dynamic: the slave node floats while CKD is low and the master node while it is high. At ss and -40 C (the slow and cold crossing) the bench's operating point did not converge, although the DTC alone, each kit inverter alone and the bench without the reference buffer all solved. Weak keepers (0.15/0.5 um) on both latch nodes make the register static, and the operating point now solves.

**Pulse reference at slow.** With a pulse source for the reference, the slow run stopped with "timestep too small" at the corner of a reference edge, and moving the edge by 0.3 ps moved the stop with it. A sine reference squared by the kit drivers runs through.

**Small stages drifting at the crossings.** In the chain of weak inverters, with the widths trimmed at tt, the smaller stages gained 4 % on the three U stages at ff, 1.14 V, 125 C and lost 2 % at ss, 1.14 V, -40 C, which gave an INL of 8.30 and 4.16 ps there and a model spur of -33.5 and -34.8 dBc. Each small stage started from a nearly empty node, where the follower's lag bends the delay most steeply, while a U stage spanned the whole curve. Three attempts were made in that chain: every stage given a U stage's 512 LSB of gate, partly held on and partly held off (INL 0.51 and 0.86 ps at the crossings, spur -57.0 and -51.9 dBc, commit 3bb9ea7); the same centred 48 LSB lower; and longer U capacitors (21.6 and 8.71 ps). The matched stages added 0.6 ns of delay at tt and 0.9 ns at slow, and at slow the model bench's weight run stopped with "a CKD edge does not follow its own reference edge", so none was kept. The resistor chain keeps only the held-off part of that load on every node and adds no delay for it.

**Matched stages too slow for the benches.** The matched chain of weak inverters took 4.29 ns from its input to CKD at slow and full scale. The model bench's weight run expects CKD within 4 ns of its reference edge, and the loop bench's DTC fit ended its transient 3 ns after its last reference edge. The resistor chain takes 2.98 ns at slow and full scale, and in the loop bench's DTC fit at slow the CKD of code 1280 came 2.64 ns after its reference edge.

**Stage weights under mismatch.** The dtc_mismatch bench runs the model bench's weight run on one sample of the kit's mismatch models and feeds the sample's bit weights to the model's fractional spur. On the chain of weak inverters (drivers 2.2/4.4 um at 0.26 um, capacitors 0.5 um long, followers 1.5/3 um) it gave -33.4, -39.5 and -32.1 dBc at seeds 1, 2 and 3 against -40 (`signoff sim signoff/hemclock.toml dtc_mismatch --corner tt --samples 3` on commit 1cb7c79), with the 512 LSB stages 2 to 7 LSB off. A scratch deck of one stage, with one group of devices under mismatch at a time, put the spread of a 512 LSB step at about 1.0 % from the driver NMOS (its threshold, and the kit's length error of about 2 nm for each device), 0.45 % from the capacitor's length and 0.2 % from the follower, against about 0.2 % a stage that a spur near -40 dBc allows. The attempts, in order:

1. Drivers 13.2/2.08 um: a spread of 0.11 %, but 445 ps a stage.
2. A minimum switch in series with a long device: the switch alone still gave 0.5 to 0.9 %.
3. The resistor chain: a kit rppd pull-down through a wide switch, capacitors 1.5 um long, followers 9/18 um at 0.36 um. Its first forms failed elsewhere. With held-on and held-off loads on every stage the spur samples gave -51.7, -49.4 and -45.7 dBc, but code 0 took 2.29 ns at tt, and the loop bench could not place its first error at slow (scratch worktrees, 2026-12-24). With no held loads the loop locked at every corner, but the dtc bench's INL was 1.44 ps at tt, because c5 and c6 on one node did not add; the weight run's table of single bits read 0.05 ps there, as it holds no code that mixes them. With held-off loads and c5 still beside c6, the INL at fast was 1.46 to 1.70 ps. With c5 moved to L every row of the dtc and model benches was met, but with the earlier 3/6 um output follower CKD rose in 136 to 176 ps against 110 ps before, and the loop at slow did not lock (drift 58.7 ppm). The kept netlist has a 4.5/9 um output follower and stage L trimmed for it: -49.3, -45.5 and -45.7 dBc (Reference buffer and DTC, Mismatch).

**Output follower and the cold crossing.** Stage L, read by the output follower, loses about 5 % on the other stages at ss, 1.14 V, -40 C, and the INL there is 1.89 ps. With a follower equal to the chain's (9/18 um at 0.36 um) in its place, a scratch run of the dtc bench put that loss at about 2.5 %, but the stage needed a new trim and CKD's edge moved again, so it was not taken then. With the output stage of the next entry and the resistors 10 % shorter, the INL there is 0.80 ps (`signoff sim signoff/hemclock.toml dtc --corner slow --at vdd=1.14 --at temp=-40`, 2026-12-25), so the listed miss was closed.

**CKD's edge and the BBPD's flip point.** With CKD taken straight from stage L's follower (4.5/9 um) on the R C node, the loop bench at tt locked, but model_agreement read 34.1 % against 20, where the chain of weak inverters read 7.9 % (`signoff sim signoff/hemclock.toml loop --corner tt` on both netlists side by side, 2026-12-25). The BBPD's flip point in the run's own decisions had moved from 31.1 to 26.3 ps of FB behind CKD and the lock point from 29.7 to 22.9 ps. The bench places the first error from a fixed 30 ps flip estimate, so it came 38 ps from the lock point instead of 31, the slew took 10 cycles instead of 7, and the transistor run's hold rms was 6.35 ps against the model's 4.19. Cause: the StrongARM samples as CKD turns its tail on, so its flip point follows the shape of CKD's edge, and a follower on an R C ramp gives an edge that is fast at the top and slow at the foot. A scratch deck of refbuf, DTC and BBPD, FB a linear 94 ps ramp at delays 1.5 ps apart, put the flip point at 25.3 against 31.3 ps at tt, 43.8 against 54.3 at slow and 15.3 against 18.8 at fast (its slow and fast figures lie some ps from the loop's own, so only the differences count). The two closed loops at tt took the same 18 minutes of wall time, so the chain costs the loop no CPU.

1. A smaller single follower: 3.75/7.5 um gave 31.3 ps at tt but 52.8 at slow and 19.8 at fast in the scratch deck, and 3/6 um gave 24.8 at fast. No single size matched all three corners.
2. Two inverters after the follower, 2/4 um and then a 3/6 um CKD driver at 0.26 um: the flip point came within 1 ps of the old chain's at every corner, and the loop at tt gave 12.8 %. But the two add about 0.12 ns at slow. The pilot's start came to -880 ps there, the start trim reaches three DCO periods, so the late aim was out of reach without an extra restart cycle; the bench aimed early, the first error came 76 ps from the lock point, and the hold window held 24 cycles: not locked. At fast it held 27 of the 28 that the lock test needs.
3. Kept: the same two inverters with the rppd resistors 10 % shorter (32.66 um), and stage L's capacitors 10.8 % wider for the follower's lighter load. Code 0 takes 1.50, 1.87 and 1.22 ns again at tt, slow and fast, and the loop locked at tt and slow with model_agreement 25.8 and 10.5 % (same command, 2026-12-25): the hold rms at tt came out 6.76 ps against the model's 5.01, while at slow the row is met for the first time. The fast run timed out at 45 minutes of wall time with seven other simulations on the machine; the sign-off run under README, Results, gives the fast corner.
