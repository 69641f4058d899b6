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

`signoff sim signoff/hemclock.toml dco_noise --corner C`, schematic, 2026-12-22.

| figure | tt | slow | fast |
|---|---|---|---|
| fine LSB at the band nearest 3.2 GHz (kHz) | 60.4 | 56.3 | 69.3 |
| proportional unit (kHz) | 10.43 | 9.14 | 12.80 |
| phase noise at 1 MHz, 1/f^2 part, scaled to 3.2 GHz (dBc/Hz, estimate) | -115.9 | -115.3 | -117.6 |
| flicker corner (MHz, estimate) | 20 | 11.9 | 22.5 |
| DCO jitter from 3 to 62.5 MHz, 1/f^2 part (fs rms, estimate) | 134 | 119 | 117 |
| CPU (minutes) | 2.13 | 1.80 | 2.15 |

## Open findings

- The flicker corner of 12 to 23 MHz is set by the tail mirror. Its flicker current reaches the tank through the
  ISF's average, which a cross-coupled pair with a plain tail does not null. The model takes the corner as given,
  so the loop sees it, and the jitter row still holds with it. A tail filter or a longer tail device would lower it.
- The proportional unit measured here (10.4 kHz at tt) is lower than the dco bench's 13.1 kHz. The dco bench
  takes the unit from the whole proportional range at another band, and this bench from code 16 to 31 at the band
  nearest 3.2 GHz. The model takes this bench's figure, since it is the one at the loop's band.
- The loop bench echoes fitted frequencies with six significant digits, which is 1 kHz at 3.2 GHz, a sixth of
  the proportional unit. The loop's own presets are computed from the unrounded figures, so only the printed echo
  is coarse.
