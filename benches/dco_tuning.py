#!/usr/bin/env python3
"""Band coverage, fine and prop steps, and tank figures from the dco bench waveforms."""
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.measure import crossings, frequency, read_wrdata  # noqa: E402

COLUMNS = ["vd", "vc", "icore", "b0", "b1", "b2", "b3", "b4", "qlow", "qtop", "fall"]
RUNS = {0: "tuning_fine0.txt", 2047: "tuning_fine1.txt"}
FINE_TOP = 2047
PROP_TOP = 31
PROP_SWEEP = 16

# Each code is measured over the end of its interval, which the deck makes long enough to settle.
# The prop steps are about 100 ppm in all, so they get longer windows.
WINDOW_SWEEP = 1.6e-9
WINDOW_PROP = 3e-9
MIN_SETTLE = 0.8e-9
MIN_CYCLES = 3
GLITCH = 0.2e-9

TARGET = 3.2e9
RANGE_LO = 3.12e9
RANGE_HI = 3.28e9
OVERLAP_NEEDED = 1.0


class TuningError(ValueError):
    pass


def segments(time, waves, vdd):
    """Intervals of constant (band, prop, fine) code, decoded from the bit waveforms at vdd/2."""
    bits = {name: np.asarray(waves[name]) > vdd / 2 for name in COLUMNS[3:]}
    band = sum(bits[f"b{k}"].astype(int) << k for k in range(5))
    prop = 15 * bits["qlow"].astype(int) + 16 * bits["qtop"].astype(int)
    fine = FINE_TOP * bits["fall"].astype(int)
    code = band * 100000 + prop * 10000 + fine
    edges = np.nonzero(np.diff(code))[0] + 1
    starts = np.concatenate(([0], edges))
    stops = np.concatenate((edges, [len(time) - 1]))
    return [
        {"start": time[a], "stop": time[b], "band": int(band[a]), "prop": int(prop[a]), "fine": int(fine[a])}
        for a, b in zip(starts, stops)
        if time[b] - time[a] > GLITCH
    ]


def measure_segment(time, waves, segment, min_cycles=MIN_CYCLES):
    """Frequency, differential peak swing, common mode and core current at the end of a segment."""
    window = WINDOW_SWEEP if segment["prop"] == PROP_SWEEP else WINDOW_PROP
    begin = segment["stop"] - window
    if begin < segment["start"] + MIN_SETTLE:
        raise TuningError(f"segment at {segment['start']:.3e} s is too short to settle")
    inside = (time >= begin) & (time <= segment["stop"])
    t = time[inside]
    rises = crossings(t, waves["vd"][inside], 0.0, "rise")
    if rises.size < min_cycles + 1:
        raise TuningError(f"band {segment['band']} at {segment['start']:.3e} s: {rises.size} rising edges, tank not oscillating")
    span = (rises[0] <= t) & (t <= rises[-1])
    vd = waves["vd"][inside][span]
    return {
        "freq": frequency(rises),
        "swing": (vd.max() - vd.min()) / 2,
        "cm": float(np.mean(waves["vc"][inside][span])),
        "icore": float(np.mean(waves["icore"][inside][span])),
    }


def read_run(path, vdd):
    time, values = read_wrdata(path, len(COLUMNS))
    waves = dict(zip(COLUMNS, values))
    return [dict(segment, **measure_segment(time, waves, segment)) for segment in segments(time, waves, vdd)]


def band_table(runs):
    """Per band, the lowest and highest frequency over the fine range, at the sweep's prop code."""
    table = {}
    for fine, results in runs.items():
        for result in results:
            if result["fine"] != fine:
                raise TuningError(f"run for fine {fine} holds fine {result['fine']} at band {result['band']}")
            if result["prop"] != PROP_SWEEP:
                continue
            key = "lo" if fine == 0 else "hi"
            entry = table.setdefault(result["band"], {})
            if key in entry:
                raise TuningError(f"band {result['band']} measured twice at fine {fine}")
            entry[key] = result["freq"]
    missing = [band for band in range(32) if set(table.get(band, {})) != {"lo", "hi"}]
    if missing:
        raise TuningError(f"bands without both fine extremes: {missing}")
    return [(band, table[band]["lo"], table[band]["hi"]) for band in range(32)]


def overlap_pct(lower, upper):
    """Overlap of two bands' ranges as a share of the frequency where they meet (negative for a gap)."""
    low = max(lower[1], upper[1])
    high = min(lower[2], upper[2])
    return 100 * (high - low) / ((high + low) / 2)


def coverage(table, needed=OVERLAP_NEEDED, target=TARGET):
    """Lowest and highest frequency of the chain of rising, overlapping bands that holds the target."""
    links = []
    for lower, upper in zip(table[:-1], table[1:]):
        rising = upper[1] > lower[1] and upper[2] > lower[2]
        links.append(rising and overlap_pct(lower, upper) >= needed)
    chains = []
    first = 0
    for index, good in enumerate(links):
        if not good:
            chains.append((first, index))
            first = index + 1
    chains.append((first, len(table) - 1))
    holding = [c for c in chains if any(table[k][1] <= target <= table[k][2] for k in range(c[0], c[1] + 1))]
    if not holding:
        raise TuningError(f"no band reaches {target / 1e9:.3f} GHz")
    start, stop = holding[0]
    return table[start][1], table[stop][2]


def overlap_min(table, low=RANGE_LO, high=RANGE_HI):
    """Smallest overlap of adjacent bands whose overlap, or gap, lies in the range."""
    found = []
    for lower, upper in zip(table[:-1], table[1:]):
        a, b = sorted((max(lower[1], upper[1]), min(lower[2], upper[2])))
        if b >= low and a <= high:
            found.append(overlap_pct(lower, upper))
    if not found:
        raise TuningError(f"no pair of bands meets inside {low / 1e9:.2f} to {high / 1e9:.2f} GHz")
    return min(found)


def prop_unit(results):
    """Frequency change of one prop unit from prop 0, 31 and 0 again at one band.

    The mean of the two prop 0 windows stands in for prop 0 at the time of the prop 31 window,
    which cancels a steady drift left over from start-up.
    """
    steps = [r for r in results if r["prop"] != PROP_SWEEP]
    if [r["prop"] for r in steps] != [0, PROP_TOP, 0] or len({r["band"] for r in steps}) != 1:
        found = [(r["band"], r["prop"]) for r in steps]
        raise TuningError(f"expected prop 0, {PROP_TOP}, 0 at one band, found (band, prop) {found}")
    return (steps[1]["freq"] - (steps[0]["freq"] + steps[2]["freq"]) / 2) / PROP_TOP


def figures(runs):
    table = band_table(runs)
    lo, hi = coverage(table)
    middle = min(table, key=lambda row: abs((row[1] + row[2]) / 2 - TARGET))
    sweep = [r for results in runs.values() for r in results if r["prop"] == PROP_SWEEP]
    result = {
        "cover_lo_ghz": lo / 1e9,
        "cover_hi_ghz": hi / 1e9,
        "overlap_min_pct": overlap_min(table),
        "fine_range_pct": min(100 * (row[2] - row[1]) / row[1] for row in table),
        "fine_lsb_khz": (middle[2] - middle[1]) / FINE_TOP / 1e3,
        "prop_unit_khz": np.mean([prop_unit(results) for results in runs.values()]) / 1e3,
        "core_ma": 1e3 * np.mean([r["icore"] for r in sweep]),
        "tank_swing_v": np.mean([r["swing"] for r in sweep]),
        "tank_cm_v": np.mean([r["cm"] for r in sweep]),
    }
    return result, table, middle[0]


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine0_ghz", "fine2047_ghz"])
        for band, lo, hi in table:
            writer.writerow([band, f"{lo / 1e9:.5f}", f"{hi / 1e9:.5f}"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("dco_tuning: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    try:
        runs = {fine: read_run(folder / name, vdd) for fine, name in RUNS.items()}
        result, table, middle = figures(runs)
    except (OSError, ValueError) as error:
        print(f"dco_tuning: {error}", file=sys.stderr)
        return 1
    write_table(folder / "tuning_table.csv", table)
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"dco_tuning: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    print(f"dco_tuning: band {middle} is nearest {TARGET / 1e9:.2f} GHz at mid code", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
