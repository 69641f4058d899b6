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

The chain has seven loaded stages. In each, a PMOS pull-up (4/0.13 um) charges the node while the reference is low, and when the edge arrives an NMOS switch (13.2/0.13 um) discharges it through a kit rppd resistor of about 530 ohm (16 by 32.66 um). The node falls as R C, and a follower inverter (9/18 um at 0.36 um) passes the edge on. The loads are NMOS gate capacitors, 1.5 um long. A small inverter for each bit drives the capacitor's source and drain to vss to switch it on, or to vdd to switch it off, so no node floats and the chain remembers nothing from one cycle to the next. Every loaded node falls when the reference rises, so it is low when CKD rises and the register switches the capacitors.

The resistor sets the delay per capacitor. In a chain of weak inverters that delay is set by a transistor's current, which under the kit's mismatch models spreads by about 1 % for a device of a few square microns, and a 512 LSB stage then moves by several LSB (DTC: problems met, Stage weights under mismatch). A resistor of 523 square microns matches far better. The switch is wide enough that its on resistance is a few percent of the resistor's, so its own spread barely reaches the delay. The capacitors are 1.5 um long because the kit draws a length error of about 2 nm for each device, 0.13 % of this length. The followers read the ramp at their trip point, so they are long and wide enough to match well.

Each stage carries one bit, except L, so the bits add. For example, code 1024 switches on U1 and U2 only and adds 479 ps at tt, half of the range. This matters because the follower lags a slow ramp, which bends the delay of a stage against its load. With one bit on a stage, that bend only sets the size of that bit's step, and the capacitor width trims it. c5 shares stage L with the five smallest bits: beside c6 on one node the two did not add. Every node carries about 512 LSB of gate: a stage below U3 adds a capacitor held off (source and drain at vdd) to its switched ones. A gate capacitor that is off still loads the node and moves with temperature and supply, so with the same load on every node the small stages' steps track the U stages' steps at the crossings.

| stage | bits | switched capacitor W (um), L 1.5 um | held off W (um) | weight (LSB) |
|---|---|---|---|---|
| U1, U2 | c10 | 25.96 each | | 512 each |
| U3 | c9 | 25.95 | | 512 |
| V | c8 | 12.68 | 12.8 | 256 |
| D1 | c7 | 6.216 | 19.2 | 128 |
| D2 | c6 | 3.073 | 22.4 | 64 |
| L | c0 to c5 | 0.15 (L 0.5075 um), 0.15 (L 0.9651 um), 0.1884, 0.3771, 0.7717, 1.579 | 22.28 | 1 to 32 |

The widths were trimmed from the dtc bench's table of static codes so that each bit's step is binary at tt. Stage L reads out through the output follower (4.5/9 um at 0.26 um), which loads its node differently from the chain's followers, so its bits were trimmed on their own. NMOS gate capacitors were chosen over MIM because the MIM's spread of 10 % either way would move the range with it.

## Output stage

The BBPD's StrongARM samples when CKD turns its tail on and decides over the tens of picoseconds after, so where it flips against FB depends on the shape of CKD's rising edge, not only on its 50 % crossing. The loop's placement of its first error, its hold window and the model's BBPD were set with the flip point that the chain of weak inverters gave: 31.1, 45.3 and 24.2 ps of FB behind CKD at tt, slow and fast in the loop bench's decisions. An R C ramp is fast at the top and slow at the foot, and a follower on it gives CKD another edge: straight from stage L's follower the flip point came 6 ps earlier at tt and about 10 ps earlier at slow (DTC: problems met, CKD's edge and the BBPD's flip point).

So the follower (4.5/9 um) drives only a 2/4 um inverter, which drives the CKD driver, 3/6 um at 0.26 um, with a dummy gate of 4.4/8.8 um on CKD. The driver sees an inverter's edge, and a scratch deck of refbuf, DTC and BBPD with a linear FB ramp put the flip point within 1 ps of the chain of weak inverters' at all three corners. The two inverters add about 0.12 ns at slow. The loop's start trim spans whole DCO periods from -4 to 3 and the DTC offset the rest, and at slow the late aim is out of reach once code 0 takes much more than 1.9 ns. The resistors are sized for that: code 0 takes 1.50, 1.87 and 1.22 ns at tt, slow and fast, and the range is 958 ps at tt.

## Code register and timing

The register is a master-slave transmission-gate flip-flop for each bit, clocked from out through two inverters. The master is open while CKD is low. Its stages are all minimum size, because a code can arrive while an edge is in flight (at slow, with CKL at 60 % of the period, the new code reaches the pins shortly after the next reference edge has entered). After the slave, a static buffer drives the bit drivers, 3, 6 and 12 times wider for c8, c9 and c10, whose drivers load them with up to 130 fF. Weak keepers hold the master and slave nodes, so the register is static.

The code must be stable on the pins from its launch at CKL until the next rising edge of CKD. The register then switches the capacitors while every loaded node is low. Should the falling reference edge overlap the switching, no harm is done, because the capacitors hold no charge from one cycle to the next. CKD comes at most 2.91 ns after the DTC's input (slow, code 2047), so the next rising edge enters 5 ns or more after CKD at every corner.

## Bench

The dtc bench (benches/dtc.sp) feeds a 125 MHz sine through sg13g2_inv_1 and sg13g2_inv_2 into refbuf and the DTC, and loads CKD with an sg13g2_inv_1 (the BBPD's clock input, about 5 fF) and 5 fF of wire. Code words come from PWL sources into an XSPICE launch register, clocked by CKL, and reach each pin through an sg13g2_inv_1. CKL is CKD delayed by 4.8 ns, and by 3.2 ns in the last part of the run.

The run has three parts. A warm-up at full scale is followed by a sweep of 16 codes, each held for two cycles: 0, 1, 31, 32, 63, 64, 127, 128, 255, 256, 511, 512, 1023, 1024, 1536 and 2047. Then eight codes are launched one per cycle with CKL at 60 %, and the same eight at 40 % (2047, 0, 1536, 1, 1024, 31, 2047, 0). The post script benches/dtc_figures.py reads the code of each edge from the pins at the CKD edge before it. An edge whose code matches the edge before gives the static delay of that code, and every edge that follows a code change is compared with it. In the runs below those edges came within 0.16 ps of their static delays (read from the runs' edge files).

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

Schematic with estimated wire loads, `signoff sim signoff/hemclock.toml dtc --corner C`, 2026-12-25.

| corner | range (ps) | LSB (ps) | INL (ps) | DNL (ps) | launch errors | launch margin (ns) | delay at codes 0 and 2047 (ns) |
|---|---|---|---|---|---|---|---|
| tt | 957.9 | 0.468 | 0.51 | 0.66 | 0 | 2.17 | 1.50, 2.45 |
| slow | 1039.1 | 0.508 | 1.12 | 1.50 | 0 | 2.08 | 1.87, 2.91 |
| fast | 887.9 | 0.434 | 0.54 | 0.72 | 0 | 2.25 | 1.22, 2.11 |

The delays run from the DTC's input to CKD. The range moves by a ratio of 1.17 from fast to slow, because the resistor and the gate capacitance set it and both move little with the corner. The stages below U3 (codes 0 to 511) come out 0.22 % heavier than the U stages at tt, 0.37 % at slow and 0.21 % lighter at fast, which sets the INL. The DTC holds 210 transistors, 7 kit resistors and 7 wire capacitors, and refbuf holds two kit cells and 2 wire capacitors. The loop bench gives the DTC's power in lock (datasheet, Power).

The model bench estimates the DTC's random jitter from `.noise` along its edges (Model bench): 0.42, 0.62 and 0.29 ps rms an edge at tt, slow and fast in the sign-off run of commit 711630f.

## Mismatch

The dtc_mismatch bench (benches/dtc_mismatch.py) runs the model bench's weight run on refbuf, DTC and BBPD with one sample of the kit's mismatch models on every device, at tt, and hands the sample's measured bit weights to the model's fractional spur over the fractional words, with the other loop parameters from tests/cases/logic_parameters_tt.json. The dtc_mismatch_spur row holds the worst of three fixed seeds to -40 dBc. `signoff sim signoff/hemclock.toml dtc_mismatch --corner tt --samples 3`, 2026-12-25:

| seed | spur (dBc) | at word | range (ps) | INL of the weights (ps) | c8, c9, c10 (LSB) |
|---|---|---|---|---|---|
| 1 | -48.9 | 24.999 | 957.5 | 1.25 | 255.5, 512.2, 1021.8 |
| 2 | -46.1 | 25.0005 | 958.2 | 1.54 | 256.9, 508.8, 1024.5 |
| 3 | -44.7 | 24.99 | 958.1 | 1.15 | 256.2, 512.9, 1021.7 |

The LMS drifted in none of the runs. A sample's INL is taken over the weight run's codes, not the dtc bench's sweep, and no row holds it: the spur row is what the stages' spread must meet.

## Crossings

The bench was also run at the two crossings that the corners leave out (`--corner slow --at vdd=1.14 --at temp=-40` and `--corner fast --at vdd=1.14 --at temp=125`, 2026-12-25), and so was the model bench.

| crossing | range (ps) | LSB (ps) | INL (ps) | DNL (ps) | launch errors | launch margin (ns) | delay at codes 0 and 2047 (ns) | spur (dBc, model) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.14 V, -40 C | 1025.2 | 0.501 | 0.80 | 1.04 | 0 | 2.10 | 1.72, 2.75 | -51.5 |
| ff, 1.14 V, 125 C | 920.1 | 0.449 | 0.53 | 0.67 | 0 | 2.21 | 1.48, 2.40 | -60.9 |

Both crossings meet the dtc_inl and dtc_range limits and the spur row's -40 dBc. No CI row holds the crossings, so these runs are the only check of them.
