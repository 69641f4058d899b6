# LC DCO

The DCO is a complementary cross-coupled LC oscillator on the tank nodes p and n. A 1.5 nH coil sets the inductance, and three capacitor banks tune it: a 5-bit MIM coarse bank that picks one of 32 bands, an 11-bit integral bank of NMOS varactors, and a 5-bit proportional bank for the loop's fast path. Every code raises the frequency as it rises. The clock buffer (dco_clkbuf) and the CML buffer (cml_buffer) hang on the same tank nodes and are described in their own note.

| port | direction | function |
|---|---|---|
| b0 to b4 | in | coarse band, LSB first |
| f0 to f10 | in | integral fine code, LSB first |
| q0 to q4 | in | proportional code, weights 1, 2, 4, 8 and 16 units, 16 is the centre |
| ckv, ckvb | out | rail-to-rail clocks for the divider and the re-timer |
| outp, outn | out | CML output to the PHY |
| vdd, vss | supply | 1.2 V and ground |

The parent cell spice/dco.sp instantiates coil, dco_core, dco_coarse, dco_fine, dco_clkbuf and cml_buffer. All control bits must come from kit cells, as they do in the bench.

## Tank and core

The coil is an ideal pi model, because the kit has no inductor. It has 1.5 nH times coil_scale between p and n, a series resistance for Q = 10 at 3.2 GHz (3.0 ohm at tt), and at each end 60 fF of oxide into 400 ohm and 15 fF of substrate. The coil alone gives a parallel resistance of about 300 ohm at 3.2 GHz.

The core uses 160 um NMOS and 320 um PMOS cross-coupled pairs at minimum length. A 2048/1.2 um PMOS tail mirrors a 512/4.8 um diode, and a 2.4 kohm rppd resistor sets the reference, so the core needs no outside bias. Two 0.6 pF MIM capacitors hold the mirror gate and short the tail at twice the oscillation frequency. Port bias is the mirror gate, for probing.

The tail and its diode are long because their flicker noise sets the DCO's 1/f³ corner. A slow change of the tail current moves the frequency, and the diode's flicker reaches the tail 16 times larger through the mirror. The tail keeps the W/L of a 512/0.3 um device, so its overdrive and headroom stay those of the short tail, and the diode has the tail's gate area. At 4.8 um the diode's threshold is a little lower than the tail's, which makes the mirror slightly weaker than 16:1, and the resistor is trimmed for 4 mA at tt. The corner is now 0.2 MHz at tt instead of 20 MHz (see DCO figures for the loop model, Results).

We sized the pairs for the start-up loop gain at slow. It is taken from an AC run at the operating point as the negative conductance (gm of the NMOS plus gm of the PMOS, over two) divided by the tank loss at the frequency where the tank admittance is real, with every block and load in place.

| corner, band | loop gain |
|---|---|
| slow, band 18 | 3.1 |
| slow, band 0 | 2.7 |
| tt, band 18 | 4.1 |
| fast, band 18 | 5.3 |

The pairs are wide because the headroom is small. At 1.14 V the NMOS gate, the PMOS gate and the tail drop must fit in the supply, so the pairs run at low overdrive and the tail sits near the edge of saturation. The current therefore moves with the corner, from 3.2 mA at slow to 5.0 mA at fast.

The loop gains above were taken with the 512/0.3 um tail. For the long tail we compared start-up in transient runs of the whole DCO at band 0 and fine code 0, the lowest tank resistance, with 49 fF on CKV. In the kick runs the supply is steady, the operating point is balanced and a 0.4 fC kick into p at 5 ns starts the oscillation, and the growth rate of the envelope stands in for the loop gain. In the ramp runs the supply rises over 50 ns and the oscillation starts by itself. The decks were written by hand from the kit's corner libraries and run directly in ngspice on 2026-12-23.

| run | corner | 0.3 um tail | 1.2 um tail |
|---|---|---|---|
| kick, growth of the envelope | slow | 2.21 per ns | 2.22 per ns |
| kick, growth of the envelope | ss, 1.14 V, -40 C, wcs | 1.25 per ns | 1.29 per ns |
| ramp, 90 % of the final swing after the supply | slow | 1 ns | 32 ns |
| ramp, 90 % of the final swing after the supply | ss, 1.14 V, -40 C, wcs | 8 ns | 24 ns |

The long tail grows the oscillation as fast as the short one, so the loop gain is unchanged. After a ramp it starts later, because the mirror gate now carries the large gates of both devices and needs a few tens of nanoseconds to settle, which is well inside the 0.5 us that the sequencer waits.

## Coarse bank

Each bit is a pair of MIM capacitors, one from each tank node to a plate node, with an NMOS switch between the two plates. Bit 0 has 42 fF a side and a 14.9 um switch, and every higher bit doubles both. A set bit opens the switch, which leaves the MIM capacitors in series with the small junction capacitance of the switch and raises the frequency. A fixed 0.28 pF MIM capacitor between p and n puts the top band near 3.5 GHz.

The plates need a defined DC level in both states. A closed switch has pull-downs of an eighth of its width on both plates, and an open switch has its plates lifted to vdd through rhigh resistors, which reverse-biases the junctions and keeps the switch off on the negative half of the swing. The pull-up resistors are scaled with the bit (60 kohm at bit 0 down to 3.4 kohm at bit 4), so every open plate settles in a few nanoseconds. Together they load the tank with about 0.15 mS when every bit is open. Note that the largest bits still take several nanoseconds to settle, and for the first 2 ns after a change of bit 4 the frequency can be off by nearly 1 %.

## Fine bank

Both the integral and the proportional bank use NMOS varactor pairs. The gates sit on p and n, and the sources and drains of both devices are tied to one node that a kit cell drives to vdd or vss. The two gates move in antiphase, so the shared node carries no current at the oscillation frequency and a small cell can drive it. With the node low the channel forms over most of the cycle (high capacitance). With the node high it can't form, and the frequency rises.

The integral bank uses 0.2 um channels. Bits f0 to f8 are binary in width from 0.16 um. Bits f9 and f10 are decoded into three unary units of 512 LSB (f9 or f10 through sg13g2_or2_1, f10 itself, and f9 and f10 through sg13g2_and2_1), so the largest step in the code never switches more than one big device. Each bit's node is driven by a kit buffer that grows with its varactors: sg13g2_buf_1 for f0 to f4, buf_2, buf_4, buf_8 and buf_16 for f5 to f8, and two buf_16 for each unit. From f4 up every node then carries 3.46 um of varactor width per um of its driver's output NMOS, so the large nodes settle within a few hundred picoseconds at slow and each bit keeps its share of the weight. The varactors pump a small current into their node at twice the oscillation frequency, and a weak driver lets the node stand off its rail by tens of millivolts, which lowers that bit's weight. With a buf_1 on every node, a code that fell across a carry kicked the phase by about -10 ps at slow, and the units had to be trimmed to 80.85 um, 1.3 % under 512 LSB widths, for the carries to step by about one LSB. With the drivers in proportion, a unit is 81.92 um wide, 512 times the LSB width, and the carries 1023 to 1024 and 511 to 512 step by +140 and +87 kHz at tt, against an LSB of about 60 kHz (see the failure notes).

A proportional unit of about 12 kHz is far smaller than the change of a minimum varactor pair, about 60 kHz. Each proportional bit therefore switches a pair of width 0.15 um plus its weight in units one way, and a minimum pair the other way, through two kit inverters. The fixed parts of the two pairs cancel, and only the width difference counts. A unit is 0.025 um of width.

## Device count

| cell | transistors | resistors | MIM capacitors |
|---|---|---|---|
| dco_core | 6 | 1 | 2 |
| dco_coarse | 35 (10 in kit cells) | 10 | 11 |
| dco_fine | 136 (92 in kit cells) | 0 | 0 |
| total of these cells | 177 | 11 | 13 |

The coil adds eight ideal elements. With the present clock and CML buffers the whole DCO holds about 240 kit devices.

## Testbench

The dco bench (benches/dco.sp, with benches/dco_tuning.py as its post script) instantiates the parent cell with a 250 fF PHY load on each CML output and a sg13g2_inv_4 on each clock. Every control bit is driven by a PWL source behind a kit inverter. The run uses trap with a 6 ps maximum step, the loop's own step, because trap at that step pulls the tank low and the presets must be taken at the same step.

The deck runs two transients, one with the fine code at 0 and one at 2047. Each starts from the DC operating point with the tank pushed off balance by .ic, steps the prop code 0, 31 and 0 at band 18, and then sweeps bands 0 to 31 with the prop code at 16. A band is held long enough to settle from the largest bit that it toggles (1.4 ns for bit 0 up to 6 ns for bit 4), and each code is measured over the end of its interval, 1.6 ns for a band and 3 ns for a prop step. The post script decodes the codes from the bit waveforms, so no timing is shared between the deck and the script. It measures the frequency from the rising zero crossings of v(p) - v(n).

| figure | meaning |
|---|---|
| cover_lo_ghz | lowest frequency of the chain of bands that rise with the code and overlap by 1 % or more, the chain that holds 3.2 GHz |
| cover_hi_ghz | highest frequency of that chain |
| overlap_min_pct | smallest overlap of two adjacent bands whose overlap, or gap, lies in 3.12 to 3.28 GHz, as a share of the frequency where they meet |
| fine_range_pct | smallest fine range over all 32 bands, as a share of the band's lowest frequency |
| fine_lsb_khz | fine range over 2047 at the band whose mid frequency is nearest 3.2 GHz |
| prop_unit_khz | prop 31 less the mean of the two prop 0 readings, over 31, at band 18, mean of both fine extremes |
| core_ma | core supply current (tail and reference devices), mean over the sweep |
| tank_swing_v | differential peak amplitude of v(p) - v(n), mean over the sweep |
| tank_cm_v | tank common mode, mean over the sweep |

The mean of the two prop 0 readings stands in for prop 0 at the time of the prop 31 reading, which cancels a linear drift. The bench takes about 2.5 minutes of CPU at each corner.

## Results

The dco bench, run with `signoff sim` on 2026-12-23 at each corner, on the schematic with the long tail. The first three rows are the specification's. The figures of the 512/0.3 um tail (2026-12-22) are in parentheses.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| cover_lo_ghz | 2.907 (2.909) | 2.879 (2.881) | 2.893 (2.906) | at most 3.12 |
| cover_hi_ghz | 3.517 (3.519) | 3.571 (3.557) | 3.410 (3.466) | at least 3.28 |
| overlap_min_pct | 3.02 (3.05) | 2.80 (2.76) | 3.44 (3.60) | at least 1.0 |
| fine_range_pct | 3.25 (3.28) | 3.01 (2.97) | 3.53 (3.76) | 3 |
| fine_lsb_khz | 60.1 (60.8) | 56.4 (56.5) | 65.4 (68.9) | 45 to 70 |
| prop_unit_khz | 11.8 (13.1) | 11.2 (14.3) | 8.9 (13.6) | about 12 |
| core_ma | 3.99 (3.98) | 3.22 (3.24) | 5.02 (4.97) | 3 to 4 |
| tank_swing_v | 1.03 (1.05) | 0.95 (0.95) | 1.11 (1.16) | |
| tank_cm_v | 0.48 (0.49) | 0.46 (0.46) | 0.51 (0.52) | |

At fast the long tail lowers the top band by 1.6 % and the prop unit by a third, with the same current and 5 % less swing. Removing the 0.6 pF tail capacitor left the top band at fast where it was (3.409 GHz), so the tail node's capacitance is not the cause. The core takes 3.99 mA at tt, 4.8 mW at 1.2 V against the plan's 5 mW.

The fine range at slow falls just under 3 % only at band 0 (2.88 GHz), which is never used at that corner. Every band that reaches into 3.12 to 3.28 GHz has 3.3 % or more. The range and the LSB pull against each other across the corners, because a larger bank that gave 3 % at band 0 at slow would push the LSB at fast over 70 kHz.

The tuning curves at tt are in doc/plots/tuning_tt.png, made by benches/plot_tuning.py from the table that the post script leaves in the run folder (tuning_table.csv). The step into band 16, where bit 4 opens and bits 0 to 3 close, reads 0.3 % against about 0.5 % for its neighbours, because the big plates are still settling when it is measured.

With the fine bank's drivers sized to their bits and the units at 512 LSB widths (see the failure notes), the same bench read the figures below, against a run of commit 403ec14 before the change (`signoff sim signoff/hemclock.toml dco --corner C`, 2026-12-23, both). The fine LSB and the fine range rose by 2.9 to 3.3 %, since the units are 1.3 % wider and the bits' nodes now swing to their rails, and the LSB at fast stays under the 70 kHz of the target. The band edges moved by 0.15 % or less. The prop unit, a difference of about 300 kHz between readings a few nanoseconds apart, moved by -2.6, -1.4 and +5.2 %, although the prop bank did not change. The loop bench fits its own gains at each corner.

| figure | tt, before | tt, after | slow, before | slow, after | fast, before | fast, after |
|---|---|---|---|---|---|---|
| cover_lo_ghz | 2.9072 | 2.9032 | 2.8786 | 2.8747 | 2.8934 | 2.8894 |
| cover_hi_ghz | 3.5169 | 3.5148 | 3.5714 | 3.5695 | 3.4102 | 3.4078 |
| overlap_min_pct | 3.024 | 3.128 | 2.795 | 2.892 | 3.440 | 3.557 |
| fine_range_pct | 3.250 | 3.354 | 3.008 | 3.107 | 3.531 | 3.640 |
| fine_lsb_khz | 60.05 | 61.99 | 56.36 | 58.01 | 65.43 | 67.38 |
| prop_unit_khz | 11.84 | 11.53 | 11.23 | 11.07 | 8.86 | 9.32 |
| core_ma | 3.990 | 3.998 | 3.224 | 3.230 | 5.017 | 5.032 |
| tank_swing_v | 1.035 | 1.028 | 0.951 | 0.946 | 1.111 | 1.101 |

## Crossings

The same deck was run once outside CI at the crossings that the specification's ranges allow, with the header written by hand (kit corner libraries, temperature, supply and coil_scale as listed), on 2026-12-22. The coarse bands are placed for the crossing with slow devices and fast passives at 125 C at the bottom, and with fast devices and slow passives at -40 C at the top.

| crossing | devices | passives | vdd (V) | temp (C) | coil_scale | cover_lo_ghz | cover_hi_ghz | overlap_min_pct | fine_range_pct | fine_lsb_khz |
|---|---|---|---|---|---|---|---|---|---|---|
| slow and cold | ss | wcs | 1.14 | -40 | 1.03 | 2.903 | 3.570 | 2.47 | 2.69 | 51.0 |
| fast and hot at low supply | ff | bcs | 1.14 | 125 | 0.97 | 2.941 | 3.523 | 3.69 | 3.94 | 69.5 |
| slow devices, fast passives | ss | bcs | 1.14 | 125 | 0.97 | 3.091 | 3.741 | 2.97 | 3.40 | 54.2 |
| fast devices, slow passives | ff | wcs | 1.26 | -40 | 1.03 | 2.738 | 3.308 | 3.50 | 3.29 | 69.3 |

Every crossing holds the three rows. With the long tail the crossing of fast devices and slow passives, the one closest to its limit, was run again on 2026-12-23 and gave 2.744 and 3.299 GHz, 3.35 % of overlap, 3.21 % of fine range and 65.3 kHz of LSB, so 0.6 % is left above 3.28 GHz. The other three crossings have not been run with the long tail. The margins are smallest where the devices and passives disagree. Slow devices with fast passives leave 0.9 % below 3.12 GHz, and fast devices with slow passives leave 0.9 % above 3.28 GHz, in both cases more than one band step.

## Presets for the loop

The loop takes its starting codes from runs at its own 6 ps step. These readings are from a scratch deck with the same cells, loads and drivers as the bench, at tt, holding each fine code for 5 ns and measuring the last 3 ns, on 2026-12-22. The prop code is 16.

| target | band | fine code | frequency (GHz) |
|---|---|---|---|
| 3.12 GHz | 13 | 782 | 3.1181 |
| 3.2 GHz | 18 | 864 | 3.1997 |
| 3.2 GHz | 18 | 868 | 3.2000 |
| 3.2 GHz | 18 | 872 | 3.2003 |
| 3.2 GHz | 18 | 1008 | 3.2083 |
| 3.28 GHz | 23 | 820 | 3.2787 |

Near fine code 868 at band 18 the step is 56 to 72 kHz a code, about 60 kHz on average, and one prop unit is 13.1 kHz. For exactly 3.12 and 3.28 GHz the fine code goes about 30 and 20 codes higher than the rows above (813 at band 13, 841 at band 23). At the unary carries (511 to 512 and 1023 to 1024) the step is 27 to 38 kHz, measured with 8 ns per code.

Start the loop deck from the DC operating point with the tank pushed off balance (.ic v(xdco.p)=0.7 v(xdco.n)=0.3), not from a supply ramp. With a ramp every open coarse plate has to charge through its pull-up at the same time, and the frequency keeps creeping for tens of nanoseconds. From the operating point the tank is within 15 ppm of its final frequency after 13 ns. A band change needs 1.5 ns (bit 0) to 6 ns (bit 4) before the frequency is good to about 0.05 %.
