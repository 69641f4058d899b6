# DCO design failures

## Tail mirror in triode, low loop gain at slow

The first core (40 um NMOS and 80 um PMOS pairs, 240 um tail) drew 2.3 mA at slow and 4 mA at fast, and its small-signal loop gain at slow was about 2.1. The tail sat at 0.1 V of drop, so the pair and not the mirror set the current. Widening the pairs to 120 um and 240 um and running a 16:1 mirror at low overdrive gave an estimate near 2.9 at slow with 3.9 mA at tt, but that estimate counted only the coil as loss.

## Loop gain at slow short of 3 with the banks in place

An AC run of the whole DCO at slow, with the switch, pull-up and varactor losses and both buffers, gave 2.6 at band 18. The pairs went to 160 um and 320 um, which gives 3.1. Their extra capacitance pulled the top band from 3.51 to 3.46 GHz at tt and further at fast, so the fixed MIM capacitor went from 0.49 pF to 0.28 pF and the LSB varactor from 0.15 um to 0.16 um to keep the fine range.

## Fine range off by a factor of two

With 0.13 um varactors the whole integral bank moved the tank by only 64 fF, about 2 % of the frequency, because most of a short device's capacitance is overlap and fringe that does not switch. At 0.26 um it moved 190 fF, which gave a 94 kHz LSB. The bank now uses 0.2 um, which gives 60 kHz at tt.

## Switched-in coarse plates held high for nanoseconds

The first coarse bank held its switched-in plates at ground with 0.5 um pull-downs. When a bit closed, its plates started at vdd, so the switch stayed off until the weak pull-down had drained them, and band frequencies were still moving 4 ns after a code change. The pull-downs are now an eighth of the switch width.

## Open coarse plates drifted for tens of nanoseconds

The open plates were lifted to vdd through 27 kohm, which took about 20 ns for the largest bit. While they rose, the switch junctions lost capacitance and the frequency crept up by about 0.1 %. With a supply ramp at the start of the bench every open plate did this at once, so the first prop step read 40 kHz a unit instead of about 12 kHz, and band 16 read below band 15 after the carry. The pull-ups are now scaled to the bit (60 kohm down to 3.4 kohm), the bench starts from the operating point with the tank pushed off balance by .ic instead of ramping the supply, and the prop unit is taken from prop 0, 31 and 0 again so that any leftover drift cancels.

## Prop unit 25 % high

A prop unit of 0.03 um over the minimum pair gave 15 kHz at tt. It is now 0.025 um, which gives 13 to 14 kHz at the three corners.

## Step at the unary carries

With the unary units at exactly 512 times the LSB width, the step from fine code 1023 to 1024 (and from 511 to 512) at band 18 and tt was 460 kHz against about 65 kHz for an LSB nearby, a DNL of about +6.5 LSB. The varactor capacitance does not scale exactly with width when the finger count changes. The units were trimmed by 1.3 % to 80.85 um, which leaves a step of 27 to 38 kHz at those carries (about -0.5 LSB). The trim was undone when the drivers were sized to their bits: most of that step came from the buf_1 nodes standing off their rails, not from the finger count (see the last note).

## Flicker corner of 12 to 23 MHz from the tail mirror

The dco_noise bench put the 1/f³ corner at 20, 11.9 and 22.5 MHz at tt, slow and fast, with 99.9 % of the flicker from the tail mirror. A slow change of the tail current moves the frequency, so the tail's flicker reaches the phase through the ISF's average. Most of it was not the 512/0.3 um tail but the 32/0.3 um diode. The diode's flicker voltage is mirrored onto the tail's gate, where it makes 16 times its own current noise, from a sixteenth of the gate area, and at tt the diode gave ten times the tail's own flicker current.

We made both devices longer at the same W/L, which keeps the overdrive and the headroom and lowers the flicker current by the gate area. At 1.2 um for both (2048/1.2 and 128/1.2 um) the corner fell to 1.5 MHz at tt, with the diode still ten times the tail. The diode then went to 512/4.8 um, the tail's area, and the corner fell to 0.2 MHz. The longer diode has a lower threshold, which took the core from 3.96 to 3.84 mA at tt, and the reference resistor went from 16 to 18 um to bring it back.

The 1/f² level at 1 MHz rose by 2.4, 1.0 and 4.4 dB at tt, slow and fast against the short tail at the same current, but the jitter above 3 MHz still fell from 134 to 85 fs at tt. A tail capacitor of 0.15 pF or none instead of 0.6 pF moved it by less than 0.3 dB, so the tail capacitor stays.

## Phase kick when the fine code falls across a carry

Cause: every node of the integral bank was driven by a sg13g2_buf_1, whatever its varactors. At slow, in the scratch deck described below, the node of a 512 LSB unit (two 80.85 um devices) reached 90 % of its swing 1.7 to 2.1 ns after its pin's edge, f8 0.9 to 1.1 ns and f7 0.6 to 0.7 ns after it. A falling node adds its capacitance only near the end of its swing, where the channel forms, so a code that fell across a carry (1110 to 1010: the unit falls, the binary bits rise by 414 LSB) held the frequency up by about 24 MHz for more than a nanosecond. In the loop bench at slow of the whole CI run of commit 403ec14 (2026-12-23) the fine code dithered across 1024 (999 to 1112). Replayed through the model's filter with that run's own decisions, every change to early moved FB by -10.9 ps against the model (mean of 7), and every change to late by +2.0 ps. At tt and fast, where the codes stayed clear of the units' carries (1112 to 1165 and 907 to 962), the same figures were -1.0 and +0.6 ps and -0.4 and +0.5 ps. The hold rms came to 10.0 ps against the model's 7.8 and the loop did not lock (doc/notes/loop.md, Model agreement).

Fix: the drivers grow with the bits, buf_2, buf_4, buf_8 and buf_16 on f5 to f8, and two buf_16 on each unit (f10 drives its own pair, the or2 and and2 decodes one pair each), so that every node from f4 up carries 3.46 um of varactor width per um of its driver's output NMOS. The units went back to 81.92 um, 512 times the LSB width. The scratch deck holds the DCO alone at band 17, with each fine pin behind the loop's kit inv_1, a 40 ps edge and 4 fF of wire, and toggles the code every 8 ns (2026-12-23). The phase kick of each switch is the distance between the settled phase lines before and after it, over four switches each way, and a negative kick is FB early.

The first version of the fix (commit fcca1f6) had one buf_16 on each unit and kept the 80.85 um units. It took the unit's node to 90 % of its swing in 0.37 to 0.42 ns at slow (f8 0.32 to 0.35 ns, f7 0.28 to 0.30 ns) and the kicks across 1024 to -1.25 to -1.66 and +0.88 to +1.55 ps, and the loop at slow locked with it (run D in doc/notes/loop.md). But the carries then stepped down. The varactors pump a small current into their node at twice the oscillation frequency, so a weak driver lets the node stand off its rail (with buf_1, 3 ns after the start at fast, a high unit node at 1.295 V on a 1.26 V supply and a low one at 81 mV), and a node that stands off its rail loses part of its bit's weight. The old 1.3 % trim of the units had made up for the offsets of the buf_1 nodes, and with the binary bits driven harder the units came out short. Steps of the frequency across the carries, at tt and band 18, each read as the mean of four 4 ns windows from 42 to 58 ns after the start (one LSB is about 60 kHz):

| design | 1023 to 1024 (kHz) | 511 to 512 (kHz) |
| --- | --- | --- |
| buf_1 on every node, 80.85 um units | +10 | not run |
| one buf_16 on each unit, 80.85 um units | -1625 | -1503 |
| two buf_16 on each unit, 80.85 um units | -350 | -288 |
| two buf_16 on each unit, 81.92 um units | +140 | +87 |

The last design is the one taken. Its kicks:

| switch | corner | buf_1 on every node (ps) | sized drivers (ps) | first version, one buf_16 a unit (ps) |
| --- | --- | --- | --- | --- |
| 1110 to 1010, across 1024 | slow | -10.28 to -10.45 | -1.57 to -2.27 | -1.25 to -1.66 |
| 1010 to 1110 | slow | +1.59 to +1.93 | +1.59 to +2.07 | +0.88 to +1.55 |
| 560 to 460, across 512 | slow | -10.60 to -10.84 | -2.86 to -3.65 | -2.41 to -2.86 |
| 460 to 560 | slow | +1.44 to +1.76 | +2.09 to +2.78 | +1.59 to +2.15 |
| 1586 to 1486, across 1536 | slow | -10.48 to -10.68 | -2.58 to -3.06 | -2.03 to -2.33 |
| 1486 to 1586 | slow | +1.69 to +2.07 | +2.45 to +2.94 | +1.81 to +2.10 |
| 1150 to 1050, no unit | slow | -0.61 to -0.82 | -0.43 to -0.65 | -0.45 to -0.74 |
| 1050 to 1150 | slow | +0.68 to +1.05 | +0.66 to +1.07 | +0.65 to +1.04 |
| 1165 to 1114 | tt | -0.70 to -0.82 | -0.26 to -0.53 | -0.23 to -0.53 |
| 1114 to 1165 | tt | +0.41 to +0.64 | +0.32 to +0.66 | +0.34 to +0.64 |
| 962 to 910 (band 22) | fast | -0.49 to -0.71 | -0.35 to -0.59 | -0.37 to -0.69 |
| 910 to 962 (band 22) | fast | +0.13 to +0.43 | +0.25 to +0.42 | +0.31 to +0.49 |

The kicks across the carries are now nearly symmetric, about -2 to -3.5 ps and +1.6 to +3 ps, where they were -10.3 to -10.8 and +1.4 to +2.1 ps, so they act about as a delay of 1 to 2 ns on a change of the unit and no longer push FB one way. The or2 and and2 add two gate delays to the units t1 and t3, which is what is left at the 512 and 1536 carries. sg13g2_or2_2 and and2_2 for the decodes, tried with one buf_16 a unit, left the 512 carry at -2.40 to -2.83 ps. The static figures of the dco bench are in DCO, Results.
