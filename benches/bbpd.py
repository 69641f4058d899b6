#!/usr/bin/env python3
"""BBPD bench: gain under seeded CKD jitter, offset and its spread under mismatch, resolution time and power."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import jitter  # noqa: E402
from benches.measure import crossings, read_wrdata  # noqa: E402

PERIOD = 2e-9
REFERENCE_PERIOD = 8e-9
SOURCE_RAMP = 30e-12
SIGMAS = (0.3e-12, 0.6e-12, 1.0e-12)
SKEWS_IN_SIGMA = (-1.5, -0.75, 0.75, 1.5)
CYCLES_PER_POINT = 125
SEED = 2027
COARSE_SKEWS = np.arange(-20, 20.5, 1.0) * 1e-12
FINE_STEP = 0.05e-12
RESOLVE_STEP = 1e-12
RESOLVE_CYCLES = 8
IDEAL_GAIN = math.sqrt(2 / math.pi)
# At 20 ps the decision of about one cycle in 600 came out 0.5 ps off at fast.
MAX_STEP = "10p"
MISMATCH_SAMPLES = 16
MISMATCH_SEED = 2029
MISMATCH_SKEWS = np.arange(-12, 12.25, 0.5) * 1e-12

DECK = """\
bbpd bench {title}
.include {header}
.include {netlist}

* supplies, the detector's own is measured
vdd_dut vdd_dut 0 {{vdd}}
vdd_drive vdd_drive 0 {{vdd}}

* clock and feedback through kit inverters
{ckd_source}
{fb_source}
xdrive_ckd ckd ckd_source vdd_drive 0 sg13g2_inv_1
xdrive_fb fb fb_source vdd_drive 0 sg13g2_inv_1
* estimated wire loads of the routes from the DTC and the re-timer
c_wire_ckd ckd 0 5f
c_wire_fb fb 0 5f

xdut ckd fb early vdd_dut 0 bbpd

* logic input as the load
xload early_load early vdd_drive 0 sg13g2_inv_1

.option method=trap
.control
set num_threads=1
tran 0.5p {stop} 0 {max_step}
wrdata {data} v(ckd) v(fb) v(early)
meas tran supply_current avg i(vdd_dut) from={power_from} to={stop}
echo "supply current" $&supply_current
.endc
.end
"""


MISMATCH_DECK = """\
bbpd bench {title}
.include {header}
.include {netlist}

* The kit inverter's own devices with mismatch turned off. Drawn drivers moved the CKD slope,
* and with it the sampling instant, by about 1 ps rms even after the pin crossings were used.
.subckt matched_inv_1 y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u mm_ok=0
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u mm_ok=0
.ends matched_inv_1

vdd_dut vdd_dut 0 {{vdd}}
vdd_drive vdd_drive 0 {{vdd}}
{ckd_source}
{fb_source}
{copies}
.option method=trap
.control
set num_threads=1
tran 0.5p {stop} 0 {max_step}
wrdata {data} {vectors}
.endc
.end
"""

MISMATCH_COPY = """\
xdrive_ckd{index} ckd{index} ckd_source vdd_drive 0 matched_inv_1
xdrive_fb{index} fb{index} fb_source vdd_drive 0 matched_inv_1
c_wire_ckd{index} ckd{index} 0 5f
c_wire_fb{index} fb{index} 0 5f
xdut{index} ckd{index} fb{index} early{index} vdd_dut 0 bbpd
xload{index} early_load{index} early{index} vdd_drive 0 sg13g2_inv_1
"""

MOS_LIBRARY = re.compile(r"^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+)(mos_[a-z]{2})(_mismatch)?[ \t]*$",
                         re.IGNORECASE | re.MULTILINE)
SEED_OPTION = re.compile(r"^\.option\s+seed\s*=\s*\d+[ \t]*$", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def mismatch_header(text, seed):
    """The corner's header with the kit's MOS mismatch sections and our own seed."""
    libraries = MOS_LIBRARY.findall(text)
    if not any("cornermoslv" in prefix.lower() for prefix, _, _ in libraries):
        raise BenchError("the header has no cornerMOSlv.lib section to draw mismatch from")
    if len(SEED_OPTION.findall(text)) > 1:
        raise BenchError("the header sets the seed more than once")
    text = MOS_LIBRARY.sub(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", text)
    text = SEED_OPTION.sub("", text)
    return text.rstrip("\n") + f"\n.option seed={int(seed)}\n"


def offset_spread(offsets):
    """Mean, sample sigma, worst sample (sign kept) and |mean| + 3 sigma of the sample offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 3 or not np.all(np.isfinite(offsets)):
        raise ValueError("need three or more finite offsets")
    mean = float(np.mean(offsets))
    sigma = float(np.std(offsets, ddof=1))
    return {"mean": mean, "sigma": sigma, "worst": worst_by_magnitude(offsets),
            "three_sigma": abs(mean) + 3 * sigma}


def probit_fit(skews, early, iterations=50):
    """Maximum-likelihood fit of P(early) = Phi((skew - center) / sigma).

    Returns (center, sigma). Signs that separate perfectly, fall with skew or don't
    converge are an error, since the slope is then not measured.
    """
    skews = np.asarray(skews, dtype=float)
    early = np.asarray(early, dtype=float)
    if skews.shape != early.shape or skews.size < 3:
        raise ValueError("skews and signs must be equal arrays of three or more")
    if not np.all(np.isfinite(skews)) or not np.all((early == 0) | (early == 1)):
        raise ValueError("skews must be finite and signs 0 or 1")
    scale = np.std(skews)
    if scale == 0:
        raise ValueError("the skews must differ")
    x = (skews - np.mean(skews)) / scale
    ones = early.sum()
    if ones == 0 or ones == early.size:
        raise ValueError("every sign is the same")

    erf = np.vectorize(math.erf)
    intercept, slope = 0.0, 1.0
    for _ in range(iterations):
        eta = intercept + slope * x
        probability = np.clip(0.5 * (1 + erf(eta / math.sqrt(2))), 1e-12, 1 - 1e-12)
        density = np.exp(-0.5 * eta ** 2) / math.sqrt(2 * math.pi)
        weight = density ** 2 / (probability * (1 - probability))
        working = eta + (early - probability) / np.maximum(density, 1e-300)
        design = np.column_stack([np.ones_like(x), x])
        normal = design.T @ (design * weight[:, None])
        update = np.linalg.solve(normal, design.T @ (weight * working))
        change = np.max(np.abs(update - [intercept, slope]))
        intercept, slope = update
        if abs(slope) > 1e6:
            break
        if change < 1e-10:
            break
    else:
        raise ValueError("the fit did not converge")
    if not (math.isfinite(slope) and 0 < slope < 1e6):
        raise ValueError(f"the signs do not fit a rising step (slope {slope:g})")
    sigma = scale / slope
    center = np.mean(skews) - intercept * sigma
    return center, sigma


def worst_by_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("need finite values")
    return max(values, key=abs)


def misordered(skews, early):
    """Fewest signs that must flip for the signs to rise with skew, and where they turn.

    A hard slicer gives zero, so any count here is memory, noise or integration error.
    The turning point is the midpoint between the two skews on either side of it.
    """
    skews = np.asarray(skews, dtype=float)
    early = np.asarray(early, dtype=int)
    if skews.shape != early.shape or skews.size < 2:
        raise ValueError("skews and signs must be equal arrays of two or more")
    order = np.argsort(skews, kind="stable")
    ordered, sorted_skews = early[order], skews[order]
    ones_before = np.concatenate([[0], np.cumsum(ordered)])
    zeros_after = np.concatenate([np.cumsum((1 - ordered)[::-1])[::-1], [0]])
    cost = ones_before + zeros_after
    split = int(np.argmin(cost[1:-1])) + 1
    return int(cost.min()), 0.5 * (sorted_skews[split - 1] + sorted_skews[split])


def step_threshold(skews, early):
    """Midpoint between the last late and the first early skew of a monotonic sweep."""
    skews = np.asarray(skews, dtype=float)
    early = np.asarray(early, dtype=int)
    if skews.size < 2 or np.any(np.diff(skews) <= 0):
        raise ValueError("skews must rise")
    changes = np.nonzero(np.diff(early))[0]
    if early[0] != 0 or early[-1] != 1 or changes.size != 1:
        raise ValueError(f"sweep is not a single late-to-early step: {early.tolist()}")
    index = changes[0]
    return 0.5 * (skews[index] + skews[index + 1])


def cycle_signs(time, ckd, fb, early, vdd, count, period):
    """Per cycle: CKD and FB rising crossings, the sign, and the CKD-to-early delay.

    The sign is read just before the next CKD edge, where it must sit within 10 % of a
    rail. The delay is NaN in cycles where early did not move.
    """
    half = vdd / 2
    ckd_rises = crossings(time, ckd, half, "rise")
    fb_rises = crossings(time, fb, half, "rise")
    if not (ckd_rises.size == fb_rises.size == count):
        raise BenchError(f"expected {count} edges, found CKD {ckd_rises.size}, FB {fb_rises.size} rising")
    reads = np.append(ckd_rises[1:], ckd_rises[-1] + period) - 0.1 * period
    if reads[-1] > time[-1]:
        raise BenchError("the run stops before the last sign is read")

    sampled = np.interp(reads, time, early)
    resolved = np.abs(sampled - half) > 0.4 * vdd
    if not np.all(resolved):
        bad = np.nonzero(~resolved)[0]
        raise BenchError(f"early unresolved a cycle after CKD in cycles {bad[:10].tolist()}")
    signs = (sampled > half).astype(int)

    # the start-up state before the first CKD edge is not judged
    toggles = np.sort(np.concatenate([crossings(time, early, half, "rise"), crossings(time, early, half, "fall")]))
    toggles = toggles[toggles > ckd_rises[0]]
    owner = np.searchsorted(ckd_rises, toggles) - 1
    if np.any(np.bincount(owner, minlength=count) > 1):
        raise BenchError("early moved more than once in a cycle")
    if np.any(toggles >= reads[owner]):
        raise BenchError("early moved after it was read")
    delay = np.full(count, np.nan)
    delay[owner] = toggles - ckd_rises[owner]
    return ckd_rises, fb_rises, signs, delay


def run_ngspice(directory, name, header, netlist, ckd_rises, fb_rises, period, vdd, power_from=None):
    """Write and run one deck; returns the wrdata columns and the mean supply current."""
    ckd_points = jitter.pwl_points(ckd_rises, period, SOURCE_RAMP, vdd, invert=True)
    fb_points = jitter.pwl_points(fb_rises, period, SOURCE_RAMP, vdd, invert=True)
    stop = max(ckd_rises[-1], fb_rises[-1]) + period
    data = directory / f"{name}.data"
    deck = directory / f"{name}.sp"
    deck.write_text(DECK.format(
        title=name, header=header, netlist=netlist,
        ckd_source=jitter.source_line("vckd", "ckd_source", "0", ckd_points).strip(),
        fb_source=jitter.source_line("vfb", "fb_source", "0", fb_points).strip(),
        stop=f"{stop:.12e}", max_step=MAX_STEP, data=data,
        power_from=f"{(power_from if power_from is not None else period):.12e}"))
    if data.exists():
        data.unlink()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise BenchError(f"ngspice failed on {name}, see {name}.log")
    current = None
    for line in result.stdout.splitlines():
        if line.startswith("supply current"):
            current = float(line.split()[-1])
    if current is None or not math.isfinite(current):
        raise BenchError(f"{name}: no supply current measured")
    time, (ckd, fb, early) = read_wrdata(data, 3)
    return time, ckd, fb, early, current


def sweep(directory, name, header, netlist, skews, vdd):
    """Static skews, no jitter: one cycle each, FB leading CKD by `skew`."""
    count = len(skews)
    ckd_rises = jitter.edge_times(PERIOD, count + 1, 0.0, start=PERIOD)
    fb_rises = ckd_rises - np.concatenate([[-100e-12], skews])
    time, ckd, fb, early, _ = run_ngspice(directory, name, header, netlist, ckd_rises, fb_rises, PERIOD, vdd)
    _, _, signs, _ = cycle_signs(time, ckd, fb, early, vdd, count + 1, PERIOD)
    return signs[1:]


def measure_mismatch(directory, header, netlist, vdd, threshold, samples=MISMATCH_SAMPLES):
    """Offset at the pins of each mismatch sample, from one static sweep around the nominal threshold.

    Every sample is a copy of the bench's drivers, cell and load in one deck, so the kit
    draws each copy's devices apart. The drivers belong to the DTC and the re-timer, so
    they are drawn without mismatch.
    """
    sample_header = directory / "header_mismatch.spice"
    sample_header.write_text(mismatch_header(Path(header).read_text(), MISMATCH_SEED))
    skews = threshold + MISMATCH_SKEWS
    count = skews.size + 1
    ckd_rises = jitter.edge_times(PERIOD, count, 0.0, start=PERIOD)
    fb_rises = ckd_rises - np.concatenate([[-100e-12], skews])
    ckd_points = jitter.pwl_points(ckd_rises, PERIOD, SOURCE_RAMP, vdd, invert=True)
    fb_points = jitter.pwl_points(fb_rises, PERIOD, SOURCE_RAMP, vdd, invert=True)
    data = directory / "mismatch.data"
    deck = directory / "mismatch.sp"
    deck.write_text(MISMATCH_DECK.format(
        title="mismatch", header=sample_header, netlist=netlist,
        ckd_source=jitter.source_line("vckd", "ckd_source", "0", ckd_points).strip(),
        fb_source=jitter.source_line("vfb", "fb_source", "0", fb_points).strip(),
        copies="".join(MISMATCH_COPY.format(index=index) for index in range(samples)),
        stop=f"{max(ckd_rises[-1], fb_rises[-1]) + PERIOD:.12e}", max_step=MAX_STEP, data=data,
        vectors=" ".join(f"v(ckd{index}) v(fb{index}) v(early{index})" for index in range(samples))))
    if data.exists():
        data.unlink()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    (directory / "mismatch.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise BenchError("ngspice failed on mismatch, see mismatch.log")
    time, columns = read_wrdata(data, 3 * samples)
    return sample_offsets(time, columns, vdd, skews, ckd_rises, fb_rises)


def sample_offsets(time, columns, vdd, skews, ckd_rises, fb_rises):
    """Offset at the pins of each copy: its own step in the sweep plus its own driver delay difference.

    columns holds CKD, FB and early of every copy in turn. The first cycle is a warm-up,
    and skews are those of the cycles after it.
    """
    if len(columns) < 3 or len(columns) % 3:
        raise BenchError(f"{len(columns)} waveforms are not CKD, FB and early of whole copies")
    offsets = []
    for index in range(len(columns) // 3):
        ckd, fb, early = columns[3 * index:3 * index + 3]
        try:
            ckd_pins, fb_pins, signs, _ = cycle_signs(time, ckd, fb, early, vdd, len(ckd_rises), PERIOD)
            threshold = step_threshold(skews, signs[1:])
        except (BenchError, ValueError) as error:
            raise BenchError(f"mismatch sample {index}: {error}") from None
        shift = np.mean((ckd_pins - ckd_rises) - (fb_pins - fb_rises))
        offsets.append(threshold + shift)
    return np.array(offsets)


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"bbpd bench: missing or bad environment: {error}", file=sys.stderr)
        return 2
    try:
        figures = measure(directory, header, netlist, vdd)
    except (BenchError, ValueError, OSError) as error:
        print(f"bbpd bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


def find_threshold(directory, header, netlist, vdd):
    """Static FB lead at the sources where the sign turns, found by a coarse and a fine sweep."""
    coarse = sweep(directory, "coarse", header, netlist, COARSE_SKEWS, vdd)
    threshold = step_threshold(COARSE_SKEWS, coarse)
    fine_skews = threshold + FINE_STEP * np.arange(-10, 11)
    return step_threshold(fine_skews, sweep(directory, "fine", header, netlist, fine_skews, vdd))


def measure_gain(directory, header, netlist, vdd, threshold):
    """Fitted slope error for each sigma against sqrt(2/pi)/sigma, with checks on the run.

    Every sigma and skew is shuffled into one run, so drift or memory can't line up with
    one case. The same fit on an ideal slicer fed the same draws shows how much of the
    error is the finite number of draws.
    """
    cases = [(sigma, step) for sigma in SIGMAS for step in SKEWS_IN_SIGMA for _ in range(CYCLES_PER_POINT)]
    order = np.random.default_rng(SEED).permutation(len(cases))
    sigma = np.array([cases[index][0] for index in order])
    skew = threshold + np.array([cases[index][0] * cases[index][1] for index in order])
    count = len(cases)
    nominal = jitter.edge_times(PERIOD, count, 0.0, start=PERIOD)
    ckd_rises = jitter.edge_times(PERIOD, count, sigma, seed=SEED + 1, start=PERIOD)
    fb_rises = nominal - skew
    time, ckd, fb, early, _ = run_ngspice(directory, "gain", header, netlist, ckd_rises, fb_rises, PERIOD, vdd)
    ckd_pins, fb_pins, signs, _ = cycle_signs(time, ckd, fb, early, vdd, count, PERIOD)

    # crossings interpolated between time points scatter by a fraction of a picosecond
    shift = (ckd_pins - ckd_rises) - (fb_pins - fb_rises)
    if np.ptp(shift) > 2e-12:
        raise BenchError(f"driver delay difference spreads by {np.ptp(shift) * 1e12:.3f} ps")

    effective = ckd_rises - fb_rises
    wrong, turn = misordered(effective, signs)
    result = {"error": [], "center": [], "ideal_error": [], "shift": float(np.mean(shift)),
              "misordered": wrong, "cycles": count}
    for value in SIGMAS:
        chosen = sigma == value
        center, fitted = probit_fit(skew[chosen], signs[chosen])
        ideal = (effective[chosen] > turn).astype(int)
        _, ideal_fitted = probit_fit(skew[chosen], ideal)
        result["error"].append((value / fitted - 1) * 100)
        result["ideal_error"].append((value / ideal_fitted - 1) * 100)
        result["center"].append(center)
    return result


def measure_resolve(directory, header, netlist, vdd, threshold):
    """Worst CKD-to-early delay 1 ps either side of the threshold, and supply power, at 8 ns."""
    steps = np.resize([RESOLVE_STEP, -RESOLVE_STEP], RESOLVE_CYCLES)
    ckd_rises = jitter.edge_times(REFERENCE_PERIOD, RESOLVE_CYCLES, 0.0, start=REFERENCE_PERIOD)
    fb_rises = ckd_rises - (threshold + steps)
    time, ckd, fb, early, current = run_ngspice(directory, "resolve", header, netlist, ckd_rises, fb_rises,
                                                REFERENCE_PERIOD, vdd, power_from=3 * REFERENCE_PERIOD)
    _, _, signs, delay = cycle_signs(time, ckd, fb, early, vdd, RESOLVE_CYCLES, REFERENCE_PERIOD)
    if not np.array_equal(signs, (steps > 0).astype(int)) or np.any(np.isnan(delay[1:])):
        raise BenchError(f"early did not follow 1 ps either side of the threshold: {signs.tolist()}")
    power = -current * vdd
    if not power > 0:
        raise BenchError(f"supply power {power:g} W is not positive")
    return float(np.max(delay[1:])), power


def measure(directory, header, netlist, vdd):
    threshold = find_threshold(directory, header, netlist, vdd)
    gain = measure_gain(directory, header, netlist, vdd, threshold)
    resolve, power = measure_resolve(directory, header, netlist, vdd, threshold)
    offsets = measure_mismatch(directory, header, netlist, vdd, threshold)
    spread = offset_spread(offsets)

    shift = gain["shift"]
    report = [f"static threshold {threshold * 1e12:.3f} ps at the sources, driver delay difference {shift * 1e12:.3f} ps",
              f"{gain['misordered']} of {gain['cycles']} jittered decisions out of order with the effective skew"]
    for value, error, ideal, center in zip(SIGMAS, gain["error"], gain["ideal_error"], gain["center"]):
        report.append(f"sigma {value * 1e12:.1f} ps: slope error {error:+.1f} % (ideal slicer on the same draws"
                      f" {ideal:+.1f} %), P(early) of 0.5 at {(center + shift) * 1e12:+.3f} ps at the pins")
    report.append(f"resolution {resolve * 1e12:.0f} ps, power {power * 1e6:.1f} uW")
    report.append(f"mismatch, {offsets.size} samples (seed {MISMATCH_SEED}): offsets at the pins "
                  + " ".join(f"{value * 1e12:+.2f}" for value in offsets) + " ps")
    report.append(f"mismatch: mean {spread['mean'] * 1e12:+.2f} ps, sigma {spread['sigma'] * 1e12:.2f} ps,"
                  f" |mean| + 3 sigma {spread['three_sigma'] * 1e12:.2f} ps")
    (directory / "bbpd_report.txt").write_text("\n".join(report) + "\n")
    for line in report:
        print(line, file=sys.stderr)
    return {
        "gain_error_pct": worst_by_magnitude(gain["error"]),
        "offset_ps": (gain["center"][0] + shift) * 1e12,
        "resolve_ps": resolve * 1e12,
        "power_uw": power * 1e6,
        "offset_sigma_ps": spread["sigma"] * 1e12,
        "offset_worst_ps": spread["worst"] * 1e12,
        "offset_3sigma_ps": spread["three_sigma"] * 1e12,
    }


if __name__ == "__main__":
    sys.exit(main())
