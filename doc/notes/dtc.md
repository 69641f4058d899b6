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

Each stage carries one bit, so the bits add. For example, code 1024 switches on U1 and U2 only and adds 523 ps at tt, half of the range. This matters because the follower lags a slow ramp by roughly the square root of the ramp time, which bends the delay of a stage against its load. With one bit on a stage, that bend only sets the size of that bit's step, and the capacitor width trims it. Only c5 and c6 share a stage, where the bend is small. The last stage is an exact double of a weak stage (driver, follower, wire and the follower's load), so a capacitor there counts half and the 1 LSB capacitor stays above minimum width.

| stage | bits | capacitor W (um) | weight (LSB) |
|---|---|---|---|
| U1, U2 | c10 | 49.37 each | 512 each |
| U3 | c9 | 49.17 | 512 |
| V | c8 | 23.91 | 256 |
| D1 | c7 | 11.64 | 128 |
| D2 | c5, c6 | 2.90, 5.82 | 32, 64 |
| L (doubled) | c0 to c4 | 0.15, 0.308, 0.6615, 1.361, 2.704 | 1 to 16 |

The widths were trimmed so that each bit's step is binary at tt. The smaller stages still gain about 0.4 % on the U stages at slow and at fast, so the U stages were then made 0.5 % wider, which gives up a little at tt for less error at the extremes. NMOS gate capacitors were chosen over MIM because the MIM's spread of 10 % either way made the range 2.66 times longer at slow than at fast, against 1.9 now.

## Code register and timing

The register is a master-slave transmission-gate flip-flop for each bit, clocked from out through two inverters. The master is open while CKD is low. Its stages are all minimum size, because a code can arrive while an edge is in flight (at slow, with CKL at 60 % of the period, the new code reaches the pins about 0.3 ns after the next reference edge has entered). After the slave, a static buffer drives the bit drivers, 2, 4 and 8 times wider for c8, c9 and c10. Weak keepers hold the master and slave nodes, so the register is static.

The code must be stable on the pins from its launch at CKL until the next rising edge of CKD. The register then switches the capacitors while every loaded node is low, and the bit drivers settle within 0.8 ns of CKD rising at slow (scratch run, 10 to 90 %). At slow and full scale that is 0.35 ns before the falling reference edge reaches the first stage. Should the falling edge overlap the switching, no harm is done, because the capacitors hold no charge from one cycle to the next. The next rising edge enters 4.5 ns or more after CKD at every corner.

## Bench

The dtc bench (benches/dtc.sp) feeds a 125 MHz sine through sg13g2_inv_1 and sg13g2_inv_2 into refbuf and the DTC, and loads CKD with an sg13g2_inv_1 (the BBPD's clock input, about 5 fF) and 5 fF of wire. Code words come from PWL sources into an XSPICE launch register, clocked by CKL, and reach each pin through an sg13g2_inv_1. CKL is CKD delayed by 4.8 ns, and by 3.2 ns in the last part of the run.

The run has three parts. A warm-up at full scale is followed by a sweep of 16 codes, each held for two cycles: 0, 1, 31, 32, 63, 64, 127, 128, 255, 256, 511, 512, 1023, 1024, 1536 and 2047. Then eight codes are launched one per cycle with CKL at 60 %, and the same eight at 40 % (2047, 0, 1536, 1, 1024, 31, 2047, 0). The post script benches/dtc_figures.py reads the code of each edge from the pins at the CKD edge before it. An edge whose code matches the edge before gives the static delay of that code, and every edge that follows a code change is compared with it. In the runs below those edges came within 0.065 ps of their static delays.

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

Schematic with estimated wire loads, signoff sim of the dtc bench, 2026-12-22.

| corner | range (ps) | LSB (ps) | INL (ps) | DNL (ps) | launch errors | launch margin (ns) | CPU |
|---|---|---|---|---|---|---|---|
| tt | 1045.3 | 0.511 | 0.77 | 0.90 | 0 | 2.08 | 4 min 6 s |
| slow | 1503.9 | 0.735 | 0.51 | 0.54 | 0 | 1.62 | 4 min 14 s |
| fast | 797.2 | 0.389 | 0.47 | 0.51 | 0 | 2.34 | 4 min 8 s |

CPU is user time on a loaded machine, post script included. The bench was meant to take about 3 minutes, and the keepers and the tighter Newton tolerance took it past that.

The bench was also run once at the two crossings that the corners leave out (signoff sim with --at, same date). Both keep the range and the launch timing, but the smaller stages gain on the three U stages by 4 % when hot and lose 2 % when cold, so the steps at codes 512 and 1024 open up. A trim of the widths cannot cover both ends. The attempts to make the stages track are described below.

| crossing | range (ps) | LSB (ps) | INL (ps) | DNL (ps) | launch errors | launch margin (ns) |
|---|---|---|---|---|---|---|
| ss, 1.14 V, -40 C | 1089 | 0.532 | 4.16 | 5.80 | 0 | 2.04 |
| ff, 1.14 V, 125 C | 1264.2 | 0.618 | 8.30 | 10.79 | 0 | 1.86 |

The delay from the DTC input is 1.33 ns at code 0 and 2.37 ns at code 2047 at tt, 1.91 to 3.41 ns at slow and 0.97 to 1.77 ns at fast. The DTC draws 0.14 mW at code 0 and 0.27 mW at code 2047 at tt, and refbuf 0.012 mW (scratch run at tt with separate supplies, before the register keepers were added, 2026-12-22). It holds 202 transistors and 7 wire capacitors, and refbuf holds two kit cells and 2 wire capacitors.

Random jitter has not been estimated yet. The followers see slow ramps, so their flicker and thermal noise dominate, which is why every chain device is 0.26 um long.

## Attempts at the crossings

At ss, 1.14 V, -40 C and ff, 1.14 V, 125 C the INL of 4.16 and 8.30 ps makes the model's spur miss -40 dBc (Model bench, DTC crossings). Each small stage starts from a nearly empty node, where the follower's lag bends the delay most steeply, while a U stage's span runs over the whole curve. How steep the bend is moves with temperature and process, so the small stages' steps drift against the U stages' steps. We made three attempts, and none of them is in the netlist.

The attempts were chosen with a scratch deck. It runs refbuf and the DTC as the bench does, holds the code pins static, and takes the delay of the second of two reference edges at 16 codes (ngspice with the kit's corner models, 2026-12-23). On the netlist above it gave an INL of 5.07 and 8.19 ps at the two crossings where the bench gave 4.16 and 8.30 ps, so it ranks netlists well but can read up to 0.9 ps off the bench.

**1. Every stage carries a U stage's gate.** Every stage below U3 gets the same 512 LSB of gate as a U stage (0.0964 um of width an LSB, twice that on L). The part that the stage's bits don't switch is split into a capacitor held on (source and drain tied to vss) and one held off (tied to vdd), so that the middle of its span sits at 256 LSB, where a U stage has the middle of its own. The switched widths become plain multiples of the unit width. With the bits of L kept at their old widths, the scratch deck gave 2.03 ps at ss, 1.14 V, -40 C and 3.47 ps at ff, 1.14 V, 125 C, and with L's bits at twice the unit width it gave 0.59 and 1.80 ps.

**2. The same, centred 48 LSB lower.** A U stage's wider span reaches the steep low end, so its mean step is a little higher than the step at its middle. With every small stage centred at 208 LSB the stages track at both crossings. The netlist is the DTC of commit 3bb9ea7.

| stage | switched W (um) | held on W (um) | held off W (um) |
|---|---|---|---|
| V | 24.68 | 7.714 | 16.97 |
| D1 | 12.34 | 13.89 | 23.14 |
| D2 | 3.086, 6.171 | 15.43 | 24.68 |
| L (doubled) | 0.1929, 0.3857, 0.7714, 1.543, 3.086 | 37.12 | 55.64 |

`signoff sim signoff/hemclock.toml dtc --corner C --out DIR` on that netlist, with `--at vdd=1.14 --at temp=-40` on slow and `--at vdd=1.14 --at temp=125` on fast for the crossings, 2026-12-23:

| corner | range (ps) | LSB (ps) | INL (ps) | DNL (ps) | launch errors | launch margin (ns) | delay at codes 0 and 2047 (ns) |
|---|---|---|---|---|---|---|---|
| tt | 1046.6 | 0.511 | 0.46 | 0.55 | 0 | 2.08 | 1.92, 2.97 |
| slow | 1504.5 | 0.735 | 0.89 | 1.05 | 0 | 1.61 | 2.78, 4.29 |
| fast | 796.8 | 0.389 | 0.20 | 0.33 | 0 | 2.34 | 1.41, 2.21 |
| ss, 1.14 V, -40 C | 1094.6 | 0.535 | 0.51 | 0.87 | 0 | 2.03 | 2.13, 3.23 |
| ff, 1.14 V, 125 C | 1253.8 | 0.613 | 0.86 | 1.34 | 0 | 1.87 | 2.21, 3.46 |

The model bench then met the spur row at both crossings, with -57.0 and -51.9 dBc (Model bench, DTC crossings). The capacitor swap fault still failed the INL row, with 16.3 ps at tt. Leaving out the held-off capacitors brought the scratch deck's INL back to 1.53 and 5.21 ps, because a gate capacitor that is off still loads the node and moves with temperature. The DTC drew 0.24 and 0.37 mW at codes 0 and 2047 at tt against 0.14 and 0.27 mW (scratch deck with the DTC on its own supply), and its white jitter estimate rose by about 10 %.

This attempt stays out of the netlist because of its delay. The held capacitors add 0.6 ns at tt and 0.9 ns at slow, while the range does not change. At slow the model bench stopped in its weight run with "a CKD edge does not follow its own reference edge" (`signoff sim signoff/hemclock.toml model --corner slow`, 2026-12-23), because that run expects CKD within half a reference period of its reference edge and sends each new code 4 ns after it. The loop bench's DTC fit ends its transient 3 ns after its last reference edge, and code 1280 would come 3.72 ns after the DTC input at slow, against 2.85 ns with the netlist above. Matched stages cost this delay in any form, since a small stage must sit at the load where a U stage takes its mean step. The attempt can go in once those benches and the loop's own timing allow about 1 ns more delay at slow.

**3. Longer U capacitors.** To cut the U stages' off-state load without adding delay, the three U capacitors were drawn 0.8 um long with the same gate area (30.86 and 30.73 um wide). The scratch deck gave 21.6 ps at ss, 1.14 V, -40 C and 8.71 ps at ff, 1.14 V, 125 C. The U stages then gained 2 to 4 % on the small stages at both crossings, so the longer gate moved the U stages' curve further from the small stages' curve. Why it did so was not looked into.
