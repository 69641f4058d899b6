# DCO figures for the loop model

`benches/dco_model.py` (bench `dco_noise`, `make bench-dco_noise CORNER=...`) gives the loop model what it needs
of the DCO at one corner: the band table, the fine LSB and proportional unit at the band nearest 3.2 GHz, and a
phase noise estimate. The model bench calls its `measure_dco` directly, so the bench of its own has no row and
runs outside CI.

## How it works

Five bands (0, 8, 16, 24 and 31) are simulated at mid fine code, and the rest of the table comes from a fit of
the tank, 1/f^2 linear in the band code. The band nearest 3.2 GHz is then run at fine code 1024 + 256 and
at proportional code 31, which give the two gains. Every frequency run uses the loop's 6 ps step and starts from
the operating point, as the loop bench does.

The phase noise is an estimate from simulated sensitivities and device noise, never from a noisy transient:

1. Impulse sensitivity. Twenty small charge kicks (30 fC, 18 ps wide) go into the tank's p node of one transient,
   spaced by 3.618 periods so that they land at phases spread over the cycle. Each kick's phase shift, read from
   the tank's zero crossings against a run without kicks, gives one sample of the ISF, and a five-harmonic
   Fourier fit gives the function. Kicks on n are the same function shifted by half a period.
2. Device noise. `.noise` runs at twelve bias points of the cycle give every device's white and flicker current
   density at the tank. Weighted by the ISF at each bias point, they give the 1/f^2
   level at 1 MHz and the flicker corner, by device group (core pair, tail and bias, coil, coarse and fine banks,
   buffers).

## Results

`signoff sim signoff/hemclock.toml dco_noise --corner C --out DIR`, schematic, 2026-12-23, with the 2048/1.2 um tail and the 512/4.8 um diode and 49 fF on CKV.

| figure | tt | slow | fast |
|---|---|---|---|
| fine LSB at the band nearest 3.2 GHz (kHz) | 61.3 | 57.6 | 66.6 |
| proportional unit (kHz) | 9.98 | 9.21 | 10.51 |
| phase noise at 1 MHz, 1/f^2 part, scaled to 3.2 GHz (dBc/Hz, estimate) | -113.6 | -114.3 | -113.2 |
| flicker corner (MHz, estimate) | 0.19 | 0.09 | 0.31 |
| tail and bias share of the flicker | 0.97 | 0.90 | 0.97 |
| DCO jitter from 3 to 62.5 MHz, 1/f^2 part (fs rms, estimate) | 83 | 76 | 86 |
| the same with the flicker (fs rms, estimate) | 85 | 77 | 89 |
| CPU (minutes) | 1.74 | 1.71 | 1.83 |

The tail still gives almost all of the flicker, but the corner lies far below the loop bandwidth of 2 to 5 MHz, where the loop suppresses the DCO's noise.

The model bench takes these figures into its jitter row. `signoff sim signoff/hemclock.toml model --corner tt --out DIR` on 2026-12-23 gave 0.70 ps rms of jitter (estimate, row met against 2.0 ps), with 0.090 ps from the DCO. The same run from a copy of the project with the 512/0.3 um tail gave 0.75 ps, with 0.155 ps from the DCO. The model was not run at slow or fast with the long tail.

## Tail flicker

With the 512/0.3 um tail and its 32/0.3 um diode (2026-12-22) the corner was 20, 11.9 and 22.5 MHz at tt, slow and fast, and the 1/f² level -115.9, -115.3 and -117.6 dBc/Hz. About nine tenths of the tail's flicker came from the diode. We tried three mirrors, each with the same command at tt on 2026-12-23. The third row and the tail capacitor variants below ran from a copy of the project in which only dco_core.sp differed. The core current is from the dco bench on the same design.

| tail | diode | reference | core current (mA) | corner (MHz) | 1/f^2 at 1 MHz (dBc/Hz) | jitter from 3 MHz, with flicker (fs) |
|---|---|---|---|---|---|---|
| 512/0.3 um | 32/0.3 um | 16 um | 3.98 | 20.0 | -115.9 | 134 |
| 2048/1.2 um | 128/1.2 um | 19 um | 3.96 | 1.46 | -114.3 | 86 |
| 1024/0.6 um | 512/4.8 um | 19 um | 3.49 | 0.65 | -113.6 | 87 |
| 2048/1.2 um | 512/4.8 um | 18 um | 3.99 | 0.19 | -113.6 | 85 |

The second row still took nine tenths of its flicker from the diode, which the last row removes. The third row loses current to the threshold difference of its two lengths, and its shorter tail gives four times the tail's own flicker. Note that the long tail raised the 1/f² level against the short one, by 2.4, 1.0 and 4.4 dB at tt, slow and fast in the kept design. The PMOS pair's white share grew most, and a tail capacitor of 0.15 pF or none instead of 0.6 pF moved the level by less than 0.3 dB. The lower corner outweighs it from every offset below 10 MHz, so the jitter above 3 MHz fell from 134 to 85 fs at tt. The second row's run still had 15 fF on CKV.

## Open findings

- The proportional unit measured here (10.4 kHz at tt) is lower than the dco bench's 13.1 kHz. The dco bench
  takes the unit from the whole proportional range at another band, and this bench from code 16 to 31 at the band
  nearest 3.2 GHz. The model takes this bench's figure, since it is the one at the loop's band.
- The loop bench echoes fitted frequencies with six significant digits, which is 1 kHz at 3.2 GHz, a sixth of
  the proportional unit. The loop's own presets are computed from the unrounded figures, so only the printed echo
  is coarse.
