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
