#!/usr/bin/env python3
"""Divider bench figures: FB duty, cycle counts, P read instants and restart latency."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.measure import crossings, duty_cycles, read_wrdata  # noqa: E402

COLUMNS = ["ckv", "fb", "restart", "p0", "p1", "p2", "p3", "to_rt",
           "fo1", "mo2", "fo2", "mo3", "fo3", "mo4"]
RUN = "mmd.dat"
FREQUENCIES = (3.12e9, 3.28e9)
MODULI = range(23, 29)
PAIRS = [(23, 24), (24, 23), (27, 28), (28, 27), (24, 27), (27, 24)]


def modulus_order(deck_text):
    """The modulus sequence that the deck announces on its '* Modulus order' line."""
    match = re.search(r"^\* Modulus order ([0-9 ]+);", deck_text, re.MULTILINE)
    if not match:
        raise ValueError("deck has no '* Modulus order' line")
    return [int(word) for word in match.group(1).split()]


def frequency_step(ckv_rises, window=10, least=0.01):
    """Index of the CKV edge that starts the first period of a new frequency, or None without a step.

    Means over `window` periods on either side keep the simulator's few ps of edge noise out."""
    gaps = np.diff(ckv_rises)
    if gaps.size < 2 * window:
        return None
    means = np.convolve(gaps, np.ones(window) / window, "valid")
    change = means[window:] - means[:-window]
    index = int(np.argmax(np.abs(change)))
    if abs(change[index]) < least * float(np.median(gaps)):
        return None
    return index + window


def level_at(time, value, instants):
    return np.interp(instants, time, value)


def analyse(time, signals, expected):
    """Figures of one run. signals maps the COLUMNS names to arrays on a common time axis."""
    missing = [name for name in COLUMNS if name not in signals]
    if missing:
        raise ValueError(f"missing signals: {missing}")
    half = 0.5 * float(np.max(signals["ckv"]))
    if half < 0.3:
        raise ValueError("CKV never reaches the logic level")

    ckv_rises = crossings(time, signals["ckv"], half, "rise")
    fb_rises = crossings(time, signals["fb"], half, "rise")
    fb_falls = crossings(time, signals["fb"], half, "fall")
    releases = crossings(time, signals["restart"], half, "fall")
    if ckv_rises.size < 10 or fb_rises.size < 3 or releases.size != 1:
        raise ValueError("too few CKV or FB edges, or no single restart release")
    period = float(np.median(np.diff(ckv_rises)))

    # Word loaded on each FB edge, read a quarter of the CKV-to-FB cycle later, and the
    # word loaded during restart, which sets the first FB cycle.
    bits = [signals[f"p{index}"] for index in range(4)]

    def word(instant):
        return 16 + sum(int(level_at(time, bit, instant) > half) << index
                        for index, bit in enumerate(bits))

    loaded = [word(fb_rises[0] - 2 * period)]
    for start, stop in zip(fb_rises[:-1], fb_rises[1:]):
        loaded.append(word(start + 0.25 * (stop - start)))
    if loaded[:len(expected)] != expected:
        raise ValueError(f"loaded moduli {loaded} do not follow the deck's order {expected}")

    # Cycle k (FB edge k to k+1) must count the word loaded before edge k. Each FB edge
    # follows the last CKV edge before it by less than a period.
    launch = np.searchsorted(ckv_rises, fb_rises) - 1
    if launch[0] < 0:
        raise ValueError("an FB edge comes before any CKV edge")
    counts = np.diff(launch)
    count_errors = int(np.count_nonzero(counts != np.array(loaded[:counts.size])))

    duty = duty_cycles(fb_rises, fb_falls)

    # Mean CKV period of each FB cycle, to tell the two halves of the run apart. A step in the
    # CKV frequency must fall on an FB launch edge, or one FB cycle would mix the two periods.
    periods = [float((ckv_rises[last] - ckv_rises[first]) / (last - first))
               for first, last in zip(launch[:-1], launch[1:])]
    step = frequency_step(ckv_rises)
    if step is not None and step not in set(launch.tolist()):
        raise ValueError(f"the CKV frequency steps at edge {step}, inside an FB cycle")

    # Each cell reads its P bit where its swallow latch closes: cell 1 on the CKV edge
    # that takes p0 while to_rt is high, cells 2 to 4 on their clock's falling edge while
    # their modulus output is high, and the re-timer where to_rt falls.
    reads = []
    on = ckv_rises[level_at(time, signals["to_rt"], ckv_rises) > half]
    reads.append(on)
    for clock, modulus in (("fo1", "mo2"), ("fo2", "mo3"), ("fo3", "mo4")):
        falls = crossings(time, signals[clock], half, "fall")
        reads.append(falls[level_at(time, signals[modulus], falls) > half])
    reads.append(crossings(time, signals["to_rt"], half, "fall"))
    if any(instants.size < fb_rises.size - 2 for instants in reads):
        raise ValueError("a cell read its P bit fewer times than FB rose")
    every_read = np.concatenate(reads)
    clear = float(np.min(np.abs(every_read[:, None] - fb_rises[None, :])))

    cycles = [{"modulus": modulus, "duty": float(value), "period": length}
              for modulus, value, length in zip(loaded, duty, periods)]
    return {
        "cycles": cycles,
        "duty_min": float(np.min(duty)),
        "duty_max": float(np.max(duty)),
        "count_errors": count_errors,
        "read_clear": clear,
        "restart_cycles": float((fb_rises[0] - releases[0]) / period),
    }


def by_frequency(result, frequencies=FREQUENCIES, moduli=MODULI, pairs=PAIRS):
    """Split one run's figures by CKV frequency. Every modulus and every cross-group step must
    appear at every frequency, and every FB cycle must run at one of them."""
    groups = {target: [] for target in frequencies}
    previous = None
    for cycle in result["cycles"]:
        target = next((target for target in frequencies if abs(1 / cycle["period"] / target - 1) < 0.01), None)
        if target is None:
            raise ValueError(f"an FB cycle ran at {1e-9 / cycle['period']:.3f} GHz, none of the bench's frequencies")
        step = (previous["modulus"], cycle["modulus"]) if previous and previous["target"] == target else None
        groups[target].append({**cycle, "step": step})
        previous = {**cycle, "target": target}
    parts = []
    for target, cycles in groups.items():
        missing = sorted(set(moduli) - {cycle["modulus"] for cycle in cycles})
        if missing:
            raise ValueError(f"no FB cycle of N {missing} at {target * 1e-9:.2f} GHz")
        unmet = sorted(set(pairs) - {cycle["step"] for cycle in cycles})
        if unmet:
            raise ValueError(f"steps {unmet} not run at {target * 1e-9:.2f} GHz")
        duty = [cycle["duty"] for cycle in cycles]
        parts.append({**result, "duty_min": min(duty), "duty_max": max(duty)})
    return parts


def combine(results):
    """Worst case over runs."""
    if not results:
        raise ValueError("no runs to combine")
    return {
        "duty_min_pct": 100 * min(result["duty_min"] for result in results),
        "duty_max_pct": 100 * max(result["duty_max"] for result in results),
        "count_errors": sum(result["count_errors"] for result in results),
        "read_clear_ps": 1e12 * min(result["read_clear"] for result in results),
        "restart_cycles": max(result["restart_cycles"] for result in results),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # The run folder's copy of the deck has lost its comments, so read the project's own.
    expected = modulus_order(Path(__file__).with_name("mmd.sp").read_text())
    time, values = read_wrdata(folder / RUN, len(COLUMNS))
    result = analyse(time, dict(zip(COLUMNS, values)), expected)
    low, high = by_frequency(result)
    figures = combine([low, high])
    print(f"duty_min_pct = {figures['duty_min_pct']:.2f}")
    print(f"duty_max_pct = {figures['duty_max_pct']:.2f}")
    for name, part in (("3p12", low), ("3p28", high)):
        print(f"duty_min_{name}_pct = {100 * part['duty_min']:.2f}")
        print(f"duty_max_{name}_pct = {100 * part['duty_max']:.2f}")
    print(f"count_errors = {figures['count_errors']}")
    print(f"read_clear_ps = {figures['read_clear_ps']:.1f}")
    print(f"restart_cycles = {figures['restart_cycles']:.2f}")


if __name__ == "__main__":
    main()
