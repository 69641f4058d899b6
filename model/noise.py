"""Linearised loop: transfer functions, noise sources as timing PSDs, bandwidth and integrated jitter.

Every PSD here is one-sided, in s^2/Hz of timing, on 0 to f_ref / 2. These are estimates
from simulated sensitivities and device noise, never a noisy transient.
"""
import math

import numpy as np

from .blocks import INTEGRAL_FRACTION, KI_SHIFT, PROP_UNIT_Q10
from .parameters import F_REF

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = F_REF / 2
SQRT_2_OVER_PI = math.sqrt(2 / math.pi)


def frequency_grid(low=1e3, high=BAND_HIGH_HZ, points=1500):
    return np.geomspace(low, high, points)


def integrate(psd, frequency, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Integral of a PSD between two frequencies, trapezoids on the given grid."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2:
        raise ValueError("psd and frequency must be equal arrays of two or more")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("the PSD must be finite and not negative")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise ValueError("the band must lie inside the frequency grid")
    inside = (frequency >= low * (1 - 1e-12)) & (frequency <= high * (1 + 1e-12))
    return float(np.trapezoid(psd[inside], frequency[inside]))


class LinearLoop:
    """Per-cycle loop gain of the bang-bang loop linearised at the BBPD gain k_bbpd (1/s)."""

    def __init__(self, *, kp, prop_unit_hz, fine_lsb_hz, carrier_hz, k_bbpd, duty=0.5, ki_shift=KI_SHIFT):
        self.kp_hz = kp * prop_unit_hz
        # integral step exactly as the filter takes it, in fine LSB
        self.ki_hz = ((kp * PROP_UNIT_Q10) >> ki_shift) / (1 << INTEGRAL_FRACTION) * fine_lsb_hz
        self.carrier = carrier_hz
        self.k_bbpd = k_bbpd
        self.duty = duty
        self.fine_lsb_hz = fine_lsb_hz

    def open_loop(self, frequency):
        z1 = np.exp(-2j * np.pi * np.asarray(frequency) / F_REF)
        accumulate = 1 / (1 - z1)
        delay = (1 - self.duty) * z1 + self.duty * z1 ** 2
        return self.k_bbpd / F_REF / self.carrier * delay * accumulate * (self.kp_hz + self.ki_hz * accumulate)

    def stable(self):
        """True when every closed-loop pole lies inside the unit circle.

        With w = 1/z the characteristic equation is (1 - w)^2 + K D(w) (kp + ki - kp w) = 0, where
        D(w) = (1 - duty) w + duty w^2; times z^3 it is the cubic below. A pole on the circle is the
        accumulator cancelling a proportional-only path, and counts as stable.
        """
        gain = self.k_bbpd / F_REF / self.carrier
        total = self.kp_hz + self.ki_hz
        cubic = np.array([1.0, -2.0, 1.0, 0.0])
        cubic[1:] += gain * np.polymul([1 - self.duty, self.duty], [total, -self.kp_hz])
        return bool(np.all(np.abs(np.roots(cubic)) <= 1 + 1e-9))

    def transfers(self, frequency):
        """Closed-loop H (reference side to output) and E = 1 - H (DCO side to output)."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain), 1 / (1 + gain)


def bandwidth_and_peaking(loop, frequency=None):
    """-3 dB frequency of H above its peak, and the peak of |H| in dB."""
    if frequency is None:
        frequency = np.geomspace(1e4, BAND_HIGH_HZ, 4000)
    magnitude = np.abs(loop.transfers(frequency)[0])
    decibel = 20 * np.log10(magnitude)
    peak = int(np.argmax(decibel))
    below = np.flatnonzero(decibel[peak:] < -3.0103)
    if below.size == 0:
        raise ValueError("the closed loop does not fall 3 dB below Nyquist")
    index = peak + below[0]
    # interpolate the crossing in log frequency
    low, high = decibel[index - 1], decibel[index]
    fraction = (low + 3.0103) / (low - high)
    crossing = math.exp(math.log(frequency[index - 1]) + fraction * math.log(frequency[index] / frequency[index - 1]))
    return crossing, max(float(decibel[peak]), 0.0)


# sources

def dco_psd(params, frequency):
    level = 10 ** (params.dco_noise_dbc_1mhz / 10) * (1e6 / frequency) ** 2
    level = level * (1 + params.dco_flicker_corner_hz / frequency)
    return 2 * level / (2 * math.pi * 3.2e9) ** 2


def white_edge_psd(sigma, corner, frequency):
    return 2 * sigma ** 2 / F_REF * (1 + corner / frequency)


def reference_psd(params, frequency):
    return np.full_like(frequency, 2 * 10 ** (params.reference_floor_dbc / 10) / (2 * math.pi * F_REF) ** 2)


def fine_quantisation_psd(fine_lsb_hz, carrier_hz, frequency):
    """The integral's dropped fraction as white frequency noise of one LSB / sqrt(12) a cycle."""
    step = fine_lsb_hz / math.sqrt(12) / F_REF / carrier_hz
    z1 = np.exp(-2j * np.pi * frequency / F_REF)
    return 2 * step ** 2 / F_REF / np.abs(1 - z1) ** 2


def sequence_psd(values, segment=4096):
    """Welch PSD (one-sided, per Hz at f_ref) of a per-cycle timing sequence, Hann segments, half overlap."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < segment or not np.all(np.isfinite(values)):
        raise ValueError(f"need a finite sequence of {segment} values or more")
    window = np.hanning(segment)
    scale = 1 / (F_REF * np.sum(window ** 2))
    step = segment // 2
    total = np.zeros(segment // 2 + 1)
    count = 0
    for start in range(0, values.size - segment + 1, step):
        piece = values[start:start + segment]
        piece = piece - piece.mean()
        total += np.abs(np.fft.rfft(piece * window)) ** 2
        count += 1
    psd = total / count * scale
    psd[1:-1] *= 2
    frequency = np.fft.rfftfreq(segment, 1 / F_REF)
    return frequency[1:], psd[1:]


def transfer_estimate(stimulus, response, segment=2048):
    """Closed-loop transfer from a per-cycle stimulus to a response, Welch cross-spectrum over spectrum.

    Sources that don't correlate with the stimulus average out. Returns (frequency, H) without DC.
    """
    stimulus = np.asarray(stimulus, dtype=float)
    response = np.asarray(response, dtype=float)
    if stimulus.shape != response.shape or stimulus.ndim != 1 or stimulus.size < 2 * segment:
        raise ValueError(f"need two equal sequences of {2 * segment} values or more")
    if not (np.all(np.isfinite(stimulus)) and np.all(np.isfinite(response))) or not np.any(stimulus):
        raise ValueError("the sequences must be finite and the stimulus must not be all zero")
    window = np.hanning(segment)
    cross = np.zeros(segment // 2 + 1, dtype=complex)
    power = np.zeros(segment // 2 + 1)
    for start in range(0, stimulus.size - segment + 1, segment // 2):
        index = np.arange(segment)
        pieces = []
        for values in (stimulus[start:start + segment], response[start:start + segment]):
            trend = np.polyval(np.polyfit(index, values, 1), index)
            pieces.append(np.fft.rfft((values - trend) * window))
        cross += np.conj(pieces[0]) * pieces[1]
        power += np.abs(pieces[0]) ** 2
    frequency = np.fft.rfftfreq(segment, 1 / F_REF)
    return frequency[1:], cross[1:] / power[1:]


def response_figures(frequency, transfer, per_decade=8, least=16):
    """-3 dB frequency above the peak and the peak in dB of a measured transfer, smoothed in log bins.

    Each bin averages at least `least` spectral points, because the few points of the lowest
    bins scatter by several dB and would otherwise set the peak.
    """
    centres, power = log_smooth(np.asarray(frequency), np.abs(np.asarray(transfer)) ** 2, per_decade, least)
    decibel = 10 * np.log10(power)
    peak = int(np.argmax(decibel))
    below = np.flatnonzero(decibel[peak:] < -3.0103)
    if below.size == 0:
        raise ValueError("the measured transfer does not fall 3 dB below Nyquist")
    index = peak + below[0]
    if index == 0:
        raise ValueError("the measured transfer starts below -3 dB")
    low, high = decibel[index - 1], decibel[index]
    fraction = (low + 3.0103) / (low - high)
    crossing = math.exp(math.log(centres[index - 1]) + fraction * math.log(centres[index] / centres[index - 1]))
    return crossing, max(float(decibel[peak]), 0.0)


def log_smooth(frequency, psd, per_decade=10, least=1):
    """Mean of a PSD in equal log-frequency bins, widened until each holds at least `least` points."""
    frequency = np.asarray(frequency)
    psd = np.asarray(psd)
    edges = np.geomspace(frequency[0], frequency[-1] * (1 + 1e-9),
                         max(2, int(np.log10(frequency[-1] / frequency[0]) * per_decade) + 1))
    centres, means = [], []
    low = edges[0]
    for high in edges[1:]:
        inside = (frequency >= low) & (frequency < high)
        if np.count_nonzero(inside) >= least or high == edges[-1]:
            if np.any(inside):
                centres.append(math.sqrt(low * high))
                means.append(float(np.mean(psd[inside])))
            low = high
    return np.array(centres), np.array(means)


def line_amplitude(values, frequency):
    """Amplitude of one line in a per-cycle sequence, Blackman-Harris window, trend removed."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 64 or not np.all(np.isfinite(values)):
        raise ValueError("need a finite sequence of 64 values or more")
    index = np.arange(values.size)
    values = values - np.polyval(np.polyfit(index, values, 1), index)
    phase = index / (values.size - 1)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * phase) + 0.14128 * np.cos(4 * np.pi * phase)
              - 0.01168 * np.cos(6 * np.pi * phase))
    tone = np.exp(-2j * np.pi * frequency / F_REF * index)
    scale = 1.0 if abs(frequency) < 1e-9 or abs(frequency - F_REF / 2) < 1e-9 else 2.0
    return float(scale * abs(np.sum(values * window * tone)) / np.sum(window))


def spur_dbc(amplitude_s, carrier_hz):
    """Sideband of a sinusoidal timing modulation of the given peak amplitude, in dBc."""
    beta = 2 * math.pi * carrier_hz * amplitude_s
    if beta <= 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def dither_psd(step_hz, carrier_hz, difference, frequency):
    """One-sided PSD (s^2/Hz) of the FB phase that a +-step_hz dither a reference cycle adds before the loop.

    A plain dither is white in frequency, so its phase walks. Its first difference leaves each phase
    step for one cycle only, which is white in phase.
    """
    if not (step_hz > 0 and carrier_hz > 0):
        raise ValueError("the dither step and the carrier must be positive")
    step_s = step_hz / carrier_hz / F_REF
    white = 2 * step_s ** 2 / F_REF * np.ones_like(np.asarray(frequency, dtype=float))
    if difference:
        return white
    return white / (2 * np.sin(np.pi * np.asarray(frequency) / F_REF)) ** 2


def self_consistent_rms(input_rms, start=1e-12, floor=1e-15, ceiling=1e-8, tolerance=1e-9):
    """The rms sigma at the BBPD input for which input_rms(sigma) gives sigma back.

    input_rms(sigma) is the rms that the loop, linearised at the BBPD gain of sigma, leaves at the
    input, or None where that loop is unstable. The root of log(input_rms(sigma) / sigma) is
    bracketed from start by doubling or halving and then bisected in log sigma, so a weak loop
    whose rms follows sigma closely converges as fast as a strong one.
    """
    def excess(sigma):
        rms = input_rms(sigma)
        if rms is None:
            return None
        if not (math.isfinite(rms) and rms > 0):
            raise ArithmeticError(f"the rms at the BBPD input came out as {rms} for a gain set by {sigma:.3g} s")
        return math.log(rms / sigma)

    gap = excess(start)
    if gap is None:
        raise ArithmeticError(f"the loop is unstable at the BBPD gain of {start:.3g} s rms, where the solve starts")
    low = high = start
    if gap > 0:
        while gap > 0:
            low, high = high, high * 2
            if high > ceiling:
                raise ArithmeticError(f"the BBPD gain did not converge: the rms at its input exceeds the rms "
                                      f"that sets the gain up to {ceiling:.3g} s, so the loop holds no lock point")
            gap = excess(high)
    else:
        while gap <= 0:
            low, high = low / 2, low
            if low < floor:
                raise ArithmeticError(f"the BBPD gain did not converge: the rms at its input stays below the rms "
                                      f"that sets the gain down to {floor:.3g} s")
            gap = excess(low)
            if gap is None:
                raise ArithmeticError(f"the BBPD gain did not converge: the loop turns unstable at "
                                      f"{low:.3g} s rms before the rms at the BBPD input meets the rms "
                                      f"that sets the gain")

    # low gives back more than itself, high less
    while high / low - 1 > tolerance:
        middle = math.sqrt(low * high)
        gap = excess(middle)
        if gap is None:
            raise ArithmeticError(f"the BBPD gain did not converge: the loop is unstable at {middle:.3g} s rms, "
                                  f"between two gains where it was stable")
        if gap > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def jitter_budget(params, *, kp, prop_unit_hz, fine_lsb_hz, carrier_hz, residual=None, ki_shift=KI_SHIFT):
    """Output jitter by source with the BBPD gain solved from the rms error at its input.

    residual is (frequency, psd) of the modulator's residual timing error at CKD, or None.
    Returns a dict of shares (s rms, 10 kHz to 62.5 MHz), the BBPD gain and the loop.
    """
    grid = frequency_grid()
    sources_in = {
        "reference": reference_psd(params, grid),
        "refbuf": white_edge_psd(params.refbuf_jitter_s, params.refbuf_flicker_corner_hz, grid),
        "dtc": white_edge_psd(params.dtc_jitter_s, params.dtc_flicker_corner_hz, grid),
        "bbpd": white_edge_psd(params.bbpd_sigma_s, 0.0, grid),
    }
    if residual is not None:
        sources_in["residual"] = np.interp(grid, residual[0], residual[1])
    sources_dco = {
        "dco": dco_psd(params, grid),
        "quantisation": fine_quantisation_psd(fine_lsb_hz, carrier_hz, grid),
    }

    def loop_for(sigma):
        return LinearLoop(kp=kp, prop_unit_hz=prop_unit_hz, fine_lsb_hz=fine_lsb_hz, carrier_hz=carrier_hz,
                          k_bbpd=params.bbpd_gain_scale * SQRT_2_OVER_PI / sigma, duty=params.fb_duty,
                          ki_shift=ki_shift)

    def input_rms(sigma):
        loop = loop_for(sigma)
        if not loop.stable():
            return None
        closed, error = loop.transfers(grid)
        slicer = max(1 - (loop.k_bbpd * sigma) ** 2, 0.0) * 2 / F_REF
        at_input = (np.abs(error) ** 2 * (sum(sources_in.values()) + sum(sources_dco.values()))
                    + np.abs(closed) ** 2 / loop.k_bbpd ** 2 * slicer)
        return math.sqrt(integrate(at_input, grid, grid[0], grid[-1]))

    sigma = self_consistent_rms(input_rms)
    loop = loop_for(sigma)
    k_bbpd = loop.k_bbpd
    closed, error = loop.transfers(grid)
    shaped = {name: np.abs(closed) ** 2 * psd for name, psd in sources_in.items()}
    shaped.update({name: np.abs(error) ** 2 * psd for name, psd in sources_dco.items()})
    slicer = max(1 - (k_bbpd * sigma) ** 2, 0.0) * 2 / F_REF
    shaped["limit_cycle"] = np.abs(closed) ** 2 / k_bbpd ** 2 * slicer
    shares = {name: math.sqrt(integrate(psd, grid)) for name, psd in shaped.items()}
    return {"shares": shares, "k_bbpd": k_bbpd, "sigma_input": sigma, "loop": loop, "grid": grid, "psd": shaped}
