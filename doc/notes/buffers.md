# DCO buffers

Two cells hang on the tank nodes p and n. The clock buffer (dco_clkbuf) turns the tank sine into rail-to-rail CKV and CKVB for the first DIV2/3 cell and the re-timer sampler, and the CML buffer (cml_buffer) drives the PHY. Both are AC-coupled through kit MIM capacitors, so the tank common mode (0.52 V at tt) does not matter to either of them. Every input capacitance we add detunes and loads the tank, so each cell is held under 30 fF a side.

| cell | port | direction | function |
|---|---|---|---|
| dco_clkbuf | p, n | in | tank nodes |
| dco_clkbuf | ckv, ckvb | out | rail-to-rail clocks, ckv from p through four inverters |
| cml_buffer | p, n | in | tank nodes |
| cml_buffer | outp, outn | out | differential output to the PHY, outp in phase with p |
| both | vdd, vss | supply | 1.2 V and ground |

## Clock buffer

Each side is a 75 fF MIM capacitor into four inverters. The first inverter has a 36 kohm rhigh resistor from its output back to its input, which holds it at its own trip point, and the second inverter is the same size, so it switches exactly around that bias. The third and fourth stages taper up to drive the clock load, about 47 fF at tt for the first DIV2/3 cell and the re-timer together (see the testbench section). A small cross-coupled pair between the two third-stage outputs keeps the chains in antiphase. Near the top band at the slow corner both chains used to lose the same few percent of duty, and the latch cancels that common error.

All stages use the minimum length of 0.13 um. A longer channel lowers flicker noise, but 0.18 um in the first two stages already moved the duty to 47 % at slow and 3.7 GHz, and 0.26 um broke the chain there. Note that flicker noise in this path reaches the output inside the loop bandwidth, because CKV clocks the divider. The random jitter of the buffers has not been estimated yet.

## CML buffer

The tank drives the NMOS pair through 55 fF MIM capacitors, and 24 kohm rhigh resistors bias both gates from a tap in the reference branch (about 1.0 V at tt). The reference is two rhigh resistors and a diode-connected unit in series, about 60 uA, and the tail mirrors it 1:96 to about 4 mA at tt. We used rhigh here because its resistance falls by about a fifth from 27 to 125 C, which makes up most of the current that the reference loses at the slow corner. The loads are 210 ohm rppd resistors, which with the 250 fF PHY load a side put the output pole near 2.8 GHz.

The output common mode is about 0.76 V at tt. The tail sits at about 0.15 V, at the edge of saturation, because the gate bias can't go higher at 1.14 V without pushing the pair into triode at the output troughs. The swing depends on the tank amplitude. At slow the cell keeps 600 mV differential peak-to-peak with 0.3 V single-ended from the tank, but not with 0.25 V (see the last table).

## Testbench

The buffers bench (benches/buffers.sp) drives p and n with antiphase sines of 0.4 V each behind 300 ohm, the tank's parallel resistance, around a common mode of 0.43 vdd. That amplitude is below the 0.53 V that the DCO reaches at tt. Both cells sit on the same two nodes with their real loads: 49 fF on CKV and 250 fF on each CML output. CKVB drives no cell in the loop (the divider and the re-timer clock on CKV alone), so it carries only the buffer's own wire. One transient runs at each of 3.12, 3.28 and 3.7 GHz, settles for 6 ns and is measured over the next 16 cycles.

| figure | meaning | required |
|---|---|---|
| ckv_swing_v | smallest peak-to-peak of CKV or CKVB in any cycle, all three frequencies | rail-to-rail |
| ckv_duty_pct | duty at vdd/2 farthest from 50 %, either clock, all frequencies | near 50 % |
| clkbuf_mw | clock buffer supply power, highest over the frequencies | 3 mW |
| cml_vppd_mv | smallest differential peak-to-peak in any cycle at 3.12 and 3.28 GHz | 600 mV or more |
| cml_mw | CML buffer supply power, highest over the frequencies | 10 mW |
| cin_ff | input capacitance of both cells together, larger side, highest over the frequencies | under 30 fF for each cell |

The input capacitance is taken from the fundamental. We project the voltage at p and the current through its 300 ohm resistor onto the sine and cosine at the drive frequency, and the imaginary part of their ratio over omega is the capacitance. This is the large-signal value that detunes the tank, and with 30 fF and 20 fF capacitors in place of the cells the bench reads 30.0 fF.

### CKV load

The 49 fF on CKV stands for the first DIV2/3 cell and the re-timer as drawn and extracted. We measured it with this deck, the capacitor replaced by the whole divider (spice/mmd.sp counting N = 25 with restart low, the cells from their extracted layouts) behind a 0 V source in the CKV line. The charge that flows into the divider while CKV rises, over 16 cycles and divided by the CKV swing, is the capacitance that a linear load would need to draw the same charge. A 20 fF capacitor in place of the divider reads 20.0 fF this way. The runs were made directly in ngspice on 2026-12-23, with the kit's corner libraries written into the deck by hand.

| corner | 3.12 GHz | 3.28 GHz | 3.7 GHz |
|---|---|---|---|
| tt | 46.6 fF | 46.6 fF | 46.4 fF |
| slow | 44.1 fF | 43.9 fF | 43.5 fF |
| fast | 49.0 fF | 49.0 fF | 48.8 fF |

The clocked gates alone come to 31 um of width (17.5 um in the first cell and 13.7 um in the re-timer), and the extraction adds their wiring inside the cells. The route from the buffer to the cells is the 3 fF inside dco_clkbuf. With the divider itself on CKV, in a `signoff sim` run at tt on 2026-12-23, the bench read 1.293 V of CKV swing, 50.9 % duty and 1.85 mW, against 1.300 V, 50.6 % and 1.87 mW with the capacitor. We keep the capacitor because the divider took the bench from 7 s to 63 s of CPU a corner.

## Results

Bench buffers, schematic with estimated wire loads, run with `signoff sim` on 2026-12-23 with 49 fF on CKV and none on CKVB. CPU time was about 7 s a corner.

| figure | tt | slow | fast |
|---|---|---|---|
| ckv_swing_v | 1.30 | 1.21 | 1.36 |
| ckv_duty_pct | 50.6 | 50.7 | 50.2 |
| clkbuf_mw | 1.87 | 1.54 | 2.18 |
| cml_vppd_mv | 1017 | 847 | 1081 |
| cml_mw | 5.19 | 3.74 | 7.13 |
| cin_ff | 42.0 | 39.3 | 44.8 |

With the real load CKV lost 30 to 40 mV of swing against the earlier 15 fF on each clock (1.33, 1.25 and 1.39 V), and both rows keep their margin, so the chain was not resized. The figures below were taken with the earlier 15 fF loads.

The input capacitance splits as 18 fF for the clock buffer and 24 fF for the CML buffer at tt (17 and 23 at slow, 20 and 24 at fast). These come from direct ngspice runs of the same deck with one cell removed, on 2026-12-22.

With eight mismatch samples at tt (`--samples 8`, 2026-12-22, before the bench got its 2 ps step limit) the duty ran from 50.8 to 51.8 % and the CML swing from 1004 to 1029 mV.

The deck was also run directly in ngspice on 2026-12-22 at the crossings of the corners and at other tank amplitudes.

| case | ckv_swing_v | ckv_duty_pct | cml_vppd_mv | cml_mw | cin_ff |
|---|---|---|---|---|---|
| ss, 1.14 V, -40 C, wcs passives | 1.32 | 50.7 | 960 | 3.53 | 39.4 |
| ff, 1.14 V, 125 C, bcs passives | 1.23 | 49.9 | 831 | 5.37 | 42.1 |
| ss, 1.14 V, 125 C, bcs passives | 1.25 | 50.6 | 794 | 4.33 | 37.4 |
| ff, 1.26 V, -40 C, wcs passives | 1.39 | 50.3 | 1126 | 5.61 | 46.9 |
| slow, tank 0.3 V | 1.24 | 50.3 | 666 | 3.67 | 39.3 |
| slow, tank 0.25 V | 1.23 | 48.6 | 565 | 3.64 | 39.4 |
| fast, tank 0.6 V | 1.39 | 50.3 | 1403 | 7.17 | 43.6 |

At the loop's 6 ps time step the tt figures move by less than 1 %, so the cells can run in the transistor loop as they are.

| cell | MOSFETs | MIM | resistors | total |
|---|---|---|---|---|
| dco_clkbuf | 20 | 2 | 2 | 24 |
| cml_buffer | 4 | 2 | 6 | 12 |
