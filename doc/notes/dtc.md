# Reference buffer and DTC

The reference buffer squares the 125 MHz reference with two kit inverters (sg13g2_inv_2, then sg13g2_inv_8) and drives the DTC. The DTC delays each rising edge by its 11-bit code and hands it to the BBPD as CKD. A higher code gives a longer delay. The DTC keeps its own code register, which captures c0 to c10 on the rising edge of its own output.

| cell | port | function |
|---|---|---|
| refbuf | in | 125 MHz reference, one sg13g2_inv_2 input |
| refbuf | out | squared reference into the DTC |
| dtc | in | from refbuf out |
| dtc | out | CKD, to the BBPD clock input |
| dtc | c0 to c10 | code, LSB first, captured on the rising edge of out; drive each from a kit cell |
| both | vdd, vss | 1.2 V and ground |

## How the delay is made

The chain has seven loaded stages. In each, a weak inverter (2.2/4.4 um at 0.26 um) discharges its node, and a follower inverter passes the edge on. The loads are NMOS gate capacitors, 0.5 um long. A small inverter for each bit drives the capacitor's source and drain to vss to switch it on, or to vdd to switch it off, so no node floats and the chain remembers nothing from one cycle to the next. Every loaded node falls when the reference rises, so it is low when CKD rises and the register switches the capacitors.

Each stage carries one bit, so the bits add. For example, code 1024 switches on U1 and U2 only and adds half of the range. This matters because the follower lags a slow ramp by roughly the square root of the ramp time, which bends the delay of a stage against its load. With one bit on a stage, that bend only sets the size of that bit's step. Only c5 and c6 share a stage. The last stage is an exact double of a weak stage (driver, follower, wire and the follower's load), so a capacitor there counts half and the 1 LSB capacitor stays above minimum width.

The bend is steepest at an empty node, and how steep it is changes with temperature. So every stage carries the same 512 LSB of gate as a U stage (0.0964 um of width an LSB, twice that on L). The part that the stage's bits don't switch is split into a capacitor held on (source and drain tied to vss) and one held off (tied to vdd). A small bit is then switched on the same stretch of the curve as a U stage's, and its step follows the U stages over temperature and supply. The held-off part matters as much as the held-on part, because a gate capacitor that is off still loads the node through its depletion and overlap capacitance, and that part moves with temperature too. Without it the INL at ff, 1.14 V, 125 C came to 5.2 ps (scratch deck below).

The centre of each small stage's span sits 48 LSB below a U stage's midpoint of 256. A U stage's span is wider and reaches the steep low end, so its mean step per LSB is a little higher than that at its midpoint. The 48 LSB came from two scratch runs at the crossings.

| stage | bits | switched W (um) | held on W (um) | held off W (um) | weight (LSB) |
|---|---|---|---|---|---|
| U1, U2 | c10 | 49.37 each | | | 512 each |
| U3 | c9 | 49.17 | | | 512 |
| V | c8 | 24.68 | 7.714 | 16.97 | 256 |
| D1 | c7 | 12.34 | 13.89 | 23.14 | 128 |
| D2 | c5, c6 | 3.086, 6.171 | 15.43 | 24.68 | 32, 64 |
| L (doubled) | c0 to c4 | 0.1929, 0.3857, 0.7714, 1.543, 3.086 | 37.12 | 55.64 | 1 to 16 |

The switched widths are plain multiples of the unit width. Only the U stages keep the trim of the first version, in which the U stages were made 0.5 % wider than binary at tt. NMOS gate capacitors were chosen over MIM because the MIM's spread of 10 % either way made the range 2.66 times longer at slow than at fast, against 1.9 now.

## Code register and timing

The register is a master-slave transmission-gate flip-flop for each bit, clocked from out through two inverters. The master is open while CKD is low. Its stages are all minimum size, because a code can arrive while an edge is in flight (at slow and full scale, with CKL at 60 % of the period, the new code reaches the pins about 1.2 ns after the next reference edge has entered). After the slave, a static buffer drives the bit drivers, 2, 4 and 8 times wider for c8, c9 and c10. Weak keepers hold the master and slave nodes, so the register is static.

The code must be stable on the pins from its launch at CKL until the next rising edge of CKD. The register then switches the capacitors, and the bit drivers settled within 0.8 ns of CKD rising at slow in a scratch run of the first version (10 to 90 %). At slow and full scale CKD now rises 4.29 ns after the DTC's input edge, so the falling reference edge is already in the first stages while the capacitors switch. No harm is done, because the capacitors hold no charge from one cycle to the next and every node has settled long before the next rising edge. That edge enters 3.7 ns or more after CKD at every corner.

## Bench

The dtc bench (benches/dtc.sp) feeds a 125 MHz sine through sg13g2_inv_1 and sg13g2_inv_2 into refbuf and the DTC, and loads CKD with an sg13g2_inv_1 (the BBPD's clock input, about 5 fF) and 5 fF of wire. Code words come from PWL sources into an XSPICE launch register, clocked by CKL, and reach each pin through an sg13g2_inv_1. CKL is CKD delayed by 4.8 ns, and by 3.2 ns in the last part of the run.

The run has three parts. A warm-up at full scale is followed by a sweep of 16 codes, each held for two cycles: 0, 1, 31, 32, 63, 64, 127, 128, 255, 256, 511, 512, 1023, 1024, 1536 and 2047. Then eight codes are launched one per cycle with CKL at 60 %, and the same eight at 40 % (2047, 0, 1536, 1, 1024, 31, 2047, 0). The post script benches/dtc_figures.py reads the code of each edge from the pins at the CKD edge before it. An edge whose code matches the edge before gives the static delay of that code, and every edge that follows a code change is compared with it. In the runs below those edges came within 0.15 ps of their static delays.

| figure | meaning |
|---|---|
| range_ps | delay at code 2047 less delay at code 0 |
| lsb_ps | range over 2047 |
| inl_ps | worst distance of a swept code from the line through codes 0 and 2047 |
| dnl_ps | worst error of a step between two adjacent swept codes |
| launch_errors | edges after a code change that are more than half an LSB off their code's static delay |
| launch_margin_ns | least time from the last pin crossing to the CKD edge that captures the new code |

The bench uses reltol 1e-4. At the default of 1e-3 about 1 mV of Newton error stays on the slow stage nodes, and the edge moved by up to 0.6 ps at slow whenever other nets switched during its flight. The closed-loop deck will see the same error if it keeps the default.

## Results

Schematic with estimated wire loads, `signoff sim signoff/hemclock.toml dtc --corner C --out DIR` on commit 3bb9ea7's netlist, 2026-12-23. The crossings add `--at vdd=1.14 --at temp=-40` to the slow corner and `--at vdd=1.14 --at temp=125` to the fast one.

| corner | range (ps) | LSB (ps) | INL (ps) | DNL (ps) | launch errors | launch margin (ns) | delay at codes 0 and 2047 (ns) |
|---|---|---|---|---|---|---|---|
| tt | 1046.6 | 0.511 | 0.46 | 0.55 | 0 | 2.08 | 1.92, 2.97 |
| slow | 1504.5 | 0.735 | 0.89 | 1.05 | 0 | 1.61 | 2.78, 4.29 |
| fast | 796.8 | 0.389 | 0.20 | 0.33 | 0 | 2.34 | 1.41, 2.21 |
| ss, 1.14 V, -40 C | 1094.6 | 0.535 | 0.51 | 0.87 | 0 | 2.03 | 2.13, 3.23 |
| ff, 1.14 V, 125 C | 1253.8 | 0.613 | 0.86 | 1.34 | 0 | 1.87 | 2.21, 3.46 |

The delays run from the DTC input to CKD. The ss, 1.14 V, -40 C run took 2 min 34 s of user time, post script included, and the other runs were not timed. The first version took about 4 minutes a corner on a loaded machine.

Before the held capacitors were added, the same bench gave an INL of 0.77, 0.51 and 0.47 ps at tt, slow and fast, but 4.16 ps at ss, 1.14 V, -40 C and 8.30 ps at ff, 1.14 V, 125 C, with delays of 1.33 to 2.37 ns at tt. The held capacitors add about 0.6 ns of delay at tt and 0.9 ns at slow. The range does not change.

We chose the held capacitors with a scratch deck, which runs refbuf and the DTC as the bench does with the code pins held static, and takes the delay of the second of two reference edges at 16 codes (ngspice with the kit's corner models, 2026-12-23). On the first version it gave 5.07 and 8.19 ps at the two crossings where the bench gave 4.16 and 8.30 ps, so it ranks netlists well but can read up to 0.9 ps off the bench.

| scratch run | INL at ss, 1.14 V, -40 C (ps) | INL at ff, 1.14 V, 125 C (ps) |
|---|---|---|
| first version | 5.07 | 8.19 |
| held on and held off, centred at 256 LSB, small bits as trimmed before | 2.03 | 3.47 |
| same, bits of stage L at twice the unit width | 0.59 | 1.80 |
| same, centred 48 LSB lower (this netlist) | 0.76 | 0.59 |
| same, held-off capacitors left out | 1.53 | 5.21 |

The DTC draws 0.24 mW at code 0 and 0.37 mW at code 2047 at tt, and 0.28 and 0.43 mW at fast (scratch deck at 125 MHz with the DTC on its own supply, 2026-12-23). The first version drew 0.14 and 0.27 mW at tt in the same deck. It holds 210 transistors and 7 wire capacitors, and refbuf holds two kit cells and 2 wire capacitors.

The model bench's random jitter of the DTC (an estimate from .noise along the full-scale edge) rose with the held capacitors from 0.54 to 0.60 ps an edge at ss, 1.14 V, -40 C and from 0.86 to 0.96 ps at ff, 1.14 V, 125 C. The followers see slow ramps, so their flicker and thermal noise dominate, which is why every chain device is 0.26 um long. The model's figures at the crossings are in the model bench note (Model bench, DTC crossings).
