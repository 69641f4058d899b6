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
