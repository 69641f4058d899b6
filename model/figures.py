"""Loop figures at one corner: jitter by source, fractional spur, bandwidth and peaking, cold start."""
import math
import time
from dataclasses import replace

import numpy as np

from .blocks import FINE_TOP, ONE_PERIOD, Dco, Dtc, Mash11, dtc_code, frequency_word, gain_code, gain_register
from .loop import T_REF, WINDOW_BASE, Loop, Settings, band_search, cold_start
from .noise import (BAND_LOW_HZ, bandwidth_and_peaking, dither_psd, integrate, jitter_budget, line_amplitude,
                    log_smooth, response_figures, sequence_psd, spur_dbc, transfer_estimate)
from .parameters import F_REF, FINE_MID, LoopParameters

JITTER_METHOD = ("estimate from simulated sensitivities and device noise through the linearised loop, "
                 "plus the residual modulator noise of a time-domain model run")

# device noise and the BBPD's slicing of it; the rest is modulator residual and code quantisation
RANDOM_SOURCES = ("dco", "reference", "refbuf", "dtc", "bbpd", "limit_cycle")
TARGETS_GHZ = (3.12, 3.20, 3.28)
SPUR_WORDS = (24.96, 24.99, 24.999, 25.0005, 25.001, 25.01, 25.1, 25.25, 25.5, 25.6, 25.75, 25.9995, 26.001,
              26.01, 26.24)
SPUR_HARMONICS = 6
SETTLE_CYCLES = 4096
MEASURE_CYCLES = 16384
RESPONSE_CYCLES = 131072
RESPONSE_SEGMENT = 8192
RESPONSE_RUNS = 2
LOCK_WORDS = (24.96, 25.6, 26.24)
LOCK_PHASES_S = tuple(-4e-9 + 0.5e-9 * index for index in range(16))
LOCK_FREQUENCY_ERRORS = (-0.0084, -0.0042, 0.0, 0.0042, 0.0084)
LOCK_CYCLES = 1600
# converged LMS: the two halves of the measured record differ by less than this DTC gain (LSB per period)
LMS_SETTLED_DRIFT = 1.0
# Kp values held for this share of the measured record count for bandwidth and peaking
KP_HELD_SHARE = 0.1
# fine codes kept clear of either end when a band is called usable for a frequency
FINE_MARGIN = 128
BW_MIDDLE_MHZ = 3.5
# full-length gain-control windows that a tracking run settles for after the short ones
GAIN_SETTLE_WINDOWS = 4


def usable_bands(params, frequency):
    dco = Dco(params)
    return [band for band in range(len(params.band_hz))
            if dco.frequency(band, FINE_MARGIN) <= frequency <= dco.frequency(band, FINE_TOP - FINE_MARGIN)]


def operating_cases(params):
    """(name, word, band): the three targets at the searched band, and the end targets in the outer bands."""
    cases = []
    for target in TARGETS_GHZ:
        word = target * 1e9 / F_REF
        band, _, failed = band_search(params, word)
        if failed:
            raise ValueError(f"band search finds no band for {target} GHz")
        cases.append((f"f{target:.2f}".replace(".", "p"), word, band))
    low = usable_bands(params, TARGETS_GHZ[0] * 1e9)
    high = usable_bands(params, TARGETS_GHZ[-1] * 1e9)
    if not low or not high:
        raise ValueError("no band reaches the end of the range with fine margin")
    cases.append(("lowband", TARGETS_GHZ[0] * 1e9 / F_REF, low[0]))
    cases.append(("highband", TARGETS_GHZ[-1] * 1e9 / F_REF, high[-1]))
    return cases


def nearest_fine(params, word, band):
    dco = Dco(params)
    wanted = F_REF * frequency_word(word) / ONE_PERIOD
    fine = int(round(FINE_MID + (wanted - dco.frequency(band, FINE_MID)) / dco.fine_lsb(band)))
    return min(max(fine, 0), FINE_TOP)


def settle_cycles(settings):
    short = sum(WINDOW_BASE << field for field in range(settings.window_start, settings.window_final))
    return max(SETTLE_CYCLES, short + GAIN_SETTLE_WINDOWS * (WINDOW_BASE << settings.window_final))


def tracking_run(params, word, band, settings, seed, cycles=None):
    """Closed loop from the band's nearest fine code through the gears, LMS and gain control.

    The settling part is doubled, up to four times, until the DTC gain no longer drifts over the
    measured record, so that every figure is taken after the LMS has converged. A gain that
    still drifts after that is marked in record.lms_drifting and counted in the figures.
    """
    settle = settle_cycles(settings) if cycles is None else cycles - MEASURE_CYCLES
    for _ in range(3):
        loop = Loop(params, word, band=band, fine_start=nearest_fine(params, word, band), settings=settings,
                    lms=True, gain_control=True, lock_detector=True, device_noise=True, seed=seed)
        record = loop.run(settle + MEASURE_CYCLES, 0.0)
        halves = record.dtc_gain[-MEASURE_CYCLES:].reshape(2, -1).mean(axis=1)
        record.lms_drifting = bool(abs(halves[1] - halves[0]) > LMS_SETTLED_DRIFT)
        if not record.lms_drifting:
            break
        settle *= 2
    return record


def output_psd(record):
    """PSD of the DCO phase over the last MEASURE_CYCLES of a run, from 15 kHz up."""
    return sequence_psd(record.dco_phase[-MEASURE_CYCLES:], segment=MEASURE_CYCLES // 2)


def output_jitter(record):
    """Integrated jitter of a run up to 62.5 MHz. The record's lowest bin (15 kHz) starts the integral."""
    frequency, psd = output_psd(record)
    return math.sqrt(integrate(psd, frequency, max(BAND_LOW_HZ, frequency[0]), frequency[-1]))


def quantisation_share(params, word, band, settings, kp, dtc_gain, seed):
    """Jitter that the fine code's dropped fraction adds, from two runs on the same draws.

    The integral's integer part toggles in a slow pattern, not as white noise, so this share
    comes from the time-domain loop: once as built and once with the exact integral on the bank.
    """
    fixed = replace(settings, kp=kp, dtc_gain=dtc_gain, gear_start=8)
    spectra = []
    for exact in (False, True):
        loop = Loop(params, word, band=band, fine_start=nearest_fine(params, word, band), settings=fixed,
                    dither=True, device_noise=True, seed=seed)
        spectra.append(output_psd(loop.run(SETTLE_CYCLES + MEASURE_CYCLES, 0.0, exact_fine=exact)))
    frequency = spectra[0][0]
    levels = [integrate(psd, frequency, max(BAND_LOW_HZ, frequency[0]), frequency[-1]) for _, psd in spectra]
    difference = np.clip(spectra[0][1] - spectra[1][1], 0.0, None)
    return math.sqrt(max(levels[0] - levels[1], 0.0)), math.sqrt(levels[0]), (frequency, difference)


def measured_response(params, word, band, settings, kp, dtc_gain, seed):
    """Bandwidth and peaking of the time-domain loop as built, at one Kp.

    The closed-loop transfer is taken from the CKD timing noise to the DCO phase by cross-spectrum,
    so the fine code's quantisation and the slicing act as they do in the loop. Its magnitude is
    averaged over RESPONSE_RUNS runs on their own draws.
    """
    fixed = replace(settings, kp=kp, dtc_gain=dtc_gain, gear_start=8)
    power = 0.0
    for run in range(RESPONSE_RUNS):
        loop = Loop(params, word, band=band, fine_start=nearest_fine(params, word, band), settings=fixed,
                    dither=True, device_noise=True, seed=seed + 1000 * run)
        record = loop.run(SETTLE_CYCLES + RESPONSE_CYCLES, 0.0)
        frequency, transfer = transfer_estimate(record.ckd_noise[SETTLE_CYCLES:],
                                                record.dco_phase[SETTLE_CYCLES:], segment=RESPONSE_SEGMENT)
        power = power + np.abs(transfer) ** 2 / RESPONSE_RUNS
    return response_figures(frequency, np.sqrt(power))


def residual_error(params, word, gains, cycles):
    """CKD timing error that the DTC leaves on the MASH residual: quantisation, INL and gain error."""
    word = frequency_word(word)
    period = T_REF * ONE_PERIOD / word
    table = Dtc(params).table
    mash = Mash11(word)
    residuals = np.concatenate([[ONE_PERIOD], mash.sequence(cycles)[:-1, 1]])
    registers = [gain_code(gain_register(value)) for value in gains[:cycles]]
    codes = np.array([dtc_code(int(residual), register) for residual, register in zip(residuals, registers)])
    error = table[codes] - period * residuals / ONE_PERIOD
    return error - error.mean()


def settled_kp(record):
    """Most frequent Kp of the measured record, and the lowest and highest held for a tenth of it or more."""
    values, counts = np.unique(record.kp[-MEASURE_CYCLES:], return_counts=True)
    held = values[counts >= KP_HELD_SHARE * MEASURE_CYCLES]
    return int(values[np.argmax(counts)]), int(held.min()), int(held.max())


def loop_at(params, kp, band, carrier, residual=None, ki_shift=5):
    dco = Dco(params)
    return jitter_budget(params, kp=kp, prop_unit_hz=dco.prop_unit(band), fine_lsb_hz=dco.fine_lsb(band),
                         carrier_hz=carrier, residual=residual, ki_shift=ki_shift)


def case_figures(params, name, word, band, settings, seed, responses=True):
    record = tracking_run(params, word, band, settings, seed)
    kp, kp_low, kp_high = settled_kp(record)
    carrier = F_REF * frequency_word(word) / ONE_PERIOD
    gains = record.dtc_gain[-MEASURE_CYCLES - 1:-1]
    residual = sequence_psd(residual_error(params, word, gains, MEASURE_CYCLES))
    budget = loop_at(params, kp, band, carrier, residual, settings.ki_shift)

    # the gain control keeps moving Kp, so both ends of what it held are judged
    dtc_gain = float(record.dtc_gain[-1])
    linear = [bandwidth_and_peaking(loop_at(params, value, band, carrier, residual, settings.ki_shift)["loop"])
              for value in sorted({kp_low, kp_high})]
    measured = ([measured_response(params, word, band, settings, value, dtc_gain, seed)
                 for value in sorted({kp_low, kp_high})] if responses else linear)
    bandwidth = farthest_bandwidth([value / 1e6 for value, _ in measured])
    peaking = max(level for _, level in measured)
    shares = dict(budget["shares"])
    shares["quantisation"], time_domain, spectrum = quantisation_share(params, word, band, settings, kp,
                                                                       float(record.dtc_gain[-1]), seed)
    budget["psd"]["quantisation"] = np.interp(budget["grid"], *log_smooth(*spectrum))
    # the gain control's dither, one fine LSB in first-difference form
    _, error = budget["loop"].transfers(budget["grid"])
    budget["psd"]["dither"] = np.abs(error) ** 2 * dither_psd(Dco(params).fine_lsb(band), carrier, True,
                                                            budget["grid"])
    shares["dither"] = math.sqrt(integrate(budget["psd"]["dither"], budget["grid"]))
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    return {
        "name": name, "word": word, "band": band, "kp": kp, "kp_low": kp_low, "kp_high": kp_high,
        "k_bbpd": budget["k_bbpd"], "sigma_input": budget["sigma_input"], "bw_mhz": bandwidth, "peaking_db": peaking,
        "bw_linear_mhz": farthest_bandwidth([value / 1e6 for value, _ in linear]),
        "peaking_linear_db": max(level for _, level in linear),
        "jitter": total, "shares": shares, "dtc_gain": float(record.dtc_gain[-1]), "slips": record.slips,
        "time_domain_error_rms": float(np.std(record.error[-MEASURE_CYCLES:])),
        "time_domain_jitter": time_domain,
        "lms_drifting": record.lms_drifting,
        "budget": budget,
    }


def harmonic_offsets(word, record_cycles=MEASURE_CYCLES):
    """Offsets of the fractional frequency's harmonics, folded into 0 to f_ref / 2, that a record resolves."""
    fraction = (frequency_word(word) % ONE_PERIOD) / ONE_PERIOD
    resolution = F_REF / record_cycles
    offsets = []
    for harmonic in range(1, SPUR_HARMONICS + 1):
        offset = (harmonic * fraction % 1.0) * F_REF
        offset = min(offset, F_REF - offset)
        # lines this close to the carrier can't be told from the record's trend
        if offset >= 8 * resolution:
            offsets.append(offset)
    return offsets


def worst_line(phase, offsets, carrier):
    """(dBc, offset) of the strongest of the given lines in a DCO phase record."""
    worst = (-math.inf, 0.0)
    for offset in offsets:
        level = spur_dbc(line_amplitude(phase, offset), carrier)
        if level > worst[0]:
            worst = (level, offset)
    return worst


def fractional_spur(params, word, settings, seed):
    """Worst line at the harmonics of the fractional frequency in the DCO phase after the LMS has settled."""
    band, _, failed = band_search(params, word)
    if failed:
        raise ValueError(f"band search finds no band for N + alpha = {word}")
    record = tracking_run(params, word, band, settings, seed)
    carrier = F_REF * frequency_word(word) / ONE_PERIOD
    return worst_line(record.dco_phase[-MEASURE_CYCLES:], harmonic_offsets(word), carrier), record.lms_drifting


def farthest_bandwidth(bandwidths):
    """The bandwidth farthest from the middle of the specification's 2 to 5 MHz."""
    return max(bandwidths, key=lambda value: abs(value - BW_MIDDLE_MHZ))


def lock_sweep(params, settings, seed):
    """Worst cold start over the words, starting phases and frequency errors; a run not locked at its end is inf."""
    worst = {"lock_us": 0.0, "flag_us": 0.0, "lock_case": None, "locked_worst_us": 0.0}
    failures = misses = 0
    for word in LOCK_WORDS:
        for phase in LOCK_PHASES_S:
            for error in LOCK_FREQUENCY_ERRORS:
                result = cold_start(params, word, start_error_s=phase, frequency_error=error, settings=settings,
                                    seed=seed, cycles=LOCK_CYCLES)
                if result.failed:
                    failures += 1
                if math.isinf(result.lock_us):
                    misses += 1
                else:
                    worst["locked_worst_us"] = max(worst["locked_worst_us"], result.lock_us)
                if result.lock_us > worst["lock_us"]:
                    worst["lock_us"] = result.lock_us
                    worst["lock_case"] = (word, phase, error)
                worst["flag_us"] = max(worst["flag_us"], result.flag_us)
    worst["failures"] = failures
    worst["misses"] = misses
    return worst


def loop_figures(params, seed=1, settings=None):
    """Every loop row at one corner. Jitter is an estimate (see JITTER_METHOD), never a noisy transient."""
    if not isinstance(params, LoopParameters):
        raise TypeError("loop_figures needs LoopParameters")
    settings = settings if settings is not None else Settings()
    started = time.process_time()

    cases = [case_figures(params, name, word, band, settings, seed + index)
             for index, (name, word, band) in enumerate(operating_cases(params))]
    worst = max(cases, key=lambda case: case["jitter"])
    bandwidths = [case["bw_mhz"] for case in cases]
    farthest = farthest_bandwidth(bandwidths)

    spurs = [(*fractional_spur(params, word, settings, seed + 100 + index), word)
             for index, word in enumerate(SPUR_WORDS)]
    (spur_level, spur_offset), _, spur_word = max(spurs, key=lambda item: item[0][0])
    drifting = sum(int(item[1]) for item in spurs) + sum(int(case["lms_drifting"]) for case in cases)

    lock = lock_sweep(params, settings, seed + 200)

    figures = {
        "jitter_ps": worst["jitter"] * 1e12,
        "spur_dbc": spur_level,
        "bw_mhz": farthest,
        "bw_low_mhz": min(bandwidths),
        "bw_high_mhz": max(bandwidths),
        "peaking_db": max(case["peaking_db"] for case in cases),
        "lock_us": lock["lock_us"],
        "lock_flag_us": lock["flag_us"],
        "lock_failures": lock["failures"],
        "lock_misses": lock["misses"],
        "lock_runs": len(LOCK_WORDS) * len(LOCK_PHASES_S) * len(LOCK_FREQUENCY_ERRORS),
        "lock_worst_locked_us": lock["locked_worst_us"],
    }
    for source, value in worst["shares"].items():
        figures[f"jitter_{source}_ps"] = value * 1e12
    figures["jitter_random_ps"] = math.sqrt(sum(value ** 2 for source, value in worst["shares"].items()
                                                if source in RANDOM_SOURCES)) * 1e12
    figures.update({
        "jitter_worst_word": worst["word"],
        "kp_settled": worst["kp"],
        "k_bbpd_per_ps": worst["k_bbpd"] * 1e-12,
        "bbpd_input_rms_ps": worst["sigma_input"] * 1e12,
        "bbpd_input_rms_time_domain_ps": worst["time_domain_error_rms"] * 1e12,
        "jitter_time_domain_ps": worst["time_domain_jitter"] * 1e12,
        "spur_word": spur_word,
        "lms_drifting_runs": drifting,
        "spur_offset_mhz": spur_offset / 1e6,
    })
    if lock["lock_case"] is not None:
        figures.update({"lock_word": lock["lock_case"][0], "lock_phase_ns": lock["lock_case"][1] * 1e9,
                        "lock_frequency_error_pct": lock["lock_case"][2] * 100})
    for case in cases:
        name = case["name"]
        figures[f"bw_mhz_{name}"] = case["bw_mhz"]
        figures[f"peaking_db_{name}"] = case["peaking_db"]
        figures[f"bw_linear_mhz_{name}"] = case["bw_linear_mhz"]
        figures[f"peaking_linear_db_{name}"] = case["peaking_linear_db"]
        figures[f"kp_{name}"] = case["kp"]
        figures[f"kp_low_{name}"] = case["kp_low"]
        figures[f"kp_high_{name}"] = case["kp_high"]
        figures[f"band_{name}"] = case["band"]
        figures[f"k_bbpd_per_ps_{name}"] = case["k_bbpd"] * 1e-12
        figures[f"jitter_ps_{name}"] = case["jitter"] * 1e12
        figures[f"dtc_gain_{name}"] = case["dtc_gain"]
        figures[f"slips_{name}"] = case["slips"]
    figures["cpu_s"] = time.process_time() - started
    for key, value in figures.items():
        if not math.isfinite(value) and key not in ("lock_us", "lock_flag_us"):
            raise ArithmeticError(f"{key} came out as {value}")
    return figures


def target_sweep(params, targets, seed=1, settings=None):
    """Settled Kp, bandwidth and peaking at every operating case for each gain-control target."""
    settings = settings if settings is not None else Settings()
    rows = []
    for target in targets:
        trial = replace(settings, dither_target=int(target))
        for index, (name, word, band) in enumerate(operating_cases(params)):
            record = tracking_run(params, word, band, trial, seed + index)
            kp, kp_low, kp_high = settled_kp(record)
            dtc_gain = float(record.dtc_gain[-1])
            responses = [measured_response(params, word, band, trial, value, dtc_gain, seed + index)
                         for value in (kp_low, kp_high)]
            rows.append({"target": int(target), "case": name, "kp": kp, "kp_low": kp_low, "kp_high": kp_high,
                         "bw_low_mhz": responses[0][0] / 1e6, "bw_high_mhz": responses[1][0] / 1e6,
                         "peaking_db": max(responses[0][1], responses[1][1])})
    return rows


def noise_curves(params, seed=1, settings=None):
    """Output timing PSD by source at the case with the most jitter, for the plot (no measured responses)."""
    settings = settings if settings is not None else Settings()
    cases = [case_figures(params, name, word, band, settings, seed + index, responses=False)
             for index, (name, word, band) in enumerate(operating_cases(params))]
    worst = max(cases, key=lambda case: case["jitter"])
    return worst


def assignments(pairs, target, what):
    """Copy of a dataclass with NAME=VALUE changes; a name it lacks or a value that isn't a number fails."""
    changes = {}
    for pair in pairs or []:
        name, _, text = pair.partition("=")
        if not hasattr(target, name) or not text:
            raise ValueError(f"{what} has no field {name!r}, or no value is given")
        current = getattr(target, name)
        changes[name] = (bool(int(text)) if isinstance(current, bool)
                         else int(text) if isinstance(current, int) or current is None else float(text))
    return replace(target, **changes)


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="Loop figures of the model from a parameter set.")
    parser.add_argument("parameters", help="JSON written by LoopParameters.save")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--set", nargs="+", metavar="NAME=VALUE", help="change parameters, for studies")
    parser.add_argument("--settings", nargs="+", metavar="NAME=VALUE",
                        help="change the logic's register settings from their reset values, for studies")
    parser.add_argument("--targets", type=int, nargs="+",
                        help="only map these gain-control targets (1/1024) to Kp, bandwidth and peaking")
    parser.add_argument("--responses", type=int, nargs="+", metavar="KP",
                        help="only measure bandwidth and peaking at 3.2 GHz at these fixed Kp")
    arguments = parser.parse_args(argv)
    try:
        params = assignments(arguments.set, LoopParameters.load(arguments.parameters), "the parameter set")
        settings = assignments(arguments.settings, Settings(), "the logic's settings")
        if arguments.responses:
            word = TARGETS_GHZ[1] * 1e9 / F_REF
            band, _, _ = band_search(params, word)
            gain = T_REF * ONE_PERIOD / frequency_word(word) / params.dtc_lsb_s
            for kp in arguments.responses:
                bandwidth, peaking = measured_response(params, word, band, settings, kp, gain, arguments.seed)
                linear, linear_peaking = bandwidth_and_peaking(
                    loop_at(params, kp, band, F_REF * word, ki_shift=settings.ki_shift)["loop"])
                print(f"kp {kp:2d} bw {bandwidth / 1e6:.2f} MHz peaking {peaking:.2f} dB "
                      f"(linear {linear / 1e6:.2f} MHz, {linear_peaking:.2f} dB)")
            return 0
        if arguments.targets:
            for row in target_sweep(params, arguments.targets, seed=arguments.seed, settings=settings):
                print(f"target {row['target']:4d} {row['case']:10s} kp {row['kp']:2d} "
                      f"({row['kp_low']} to {row['kp_high']}) "
                      f"bw {row['bw_low_mhz']:.2f} to {row['bw_high_mhz']:.2f} MHz peaking {row['peaking_db']:.2f} dB")
            return 0
        figures = loop_figures(params, seed=arguments.seed, settings=settings)
    except (ValueError, TypeError, ArithmeticError, OSError) as error:
        print(f"loop figures failed: {error}", file=sys.stderr)
        return 1
    print(f"# jitter: {JITTER_METHOD}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
