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

With the unary units at exactly 512 times the LSB width, the step from fine code 1023 to 1024 (and from 511 to 512) at band 18 and tt was 460 kHz against about 65 kHz for an LSB nearby, a DNL of about +6.5 LSB. The varactor capacitance does not scale exactly with width when the finger count changes. The units were trimmed by 1.3 % to 80.85 um, which leaves a step of 27 to 38 kHz at those carries (about -0.5 LSB).

## Flicker corner of 12 to 23 MHz from the tail mirror

The dco_noise bench put the 1/f³ corner at 20, 11.9 and 22.5 MHz at tt, slow and fast, with 99.9 % of the flicker from the tail mirror. A slow change of the tail current moves the frequency, so the tail's flicker reaches the phase through the ISF's average. Most of it was not the 512/0.3 um tail but the 32/0.3 um diode. The diode's flicker voltage is mirrored onto the tail's gate, where it makes 16 times its own current noise, from a sixteenth of the gate area, and at tt the diode gave ten times the tail's own flicker current.

We made both devices longer at the same W/L, which keeps the overdrive and the headroom and lowers the flicker current by the gate area. At 1.2 um for both (2048/1.2 and 128/1.2 um) the corner fell to 1.5 MHz at tt, with the diode still ten times the tail. The diode then went to 512/4.8 um, the tail's area, and the corner fell to 0.2 MHz. The longer diode has a lower threshold, which took the core from 3.96 to 3.84 mA at tt, and the reference resistor went from 16 to 18 um to bring it back.

The 1/f² level at 1 MHz rose by 2.4, 1.0 and 4.4 dB at tt, slow and fast against the short tail at the same current, but the jitter above 3 MHz still fell from 134 to 85 fs at tt. A tail capacitor of 0.15 pF or none instead of 0.6 pF moved it by less than 0.3 dB, so the tail capacitor stays.
