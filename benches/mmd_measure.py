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
RUNS = ["mmd_3p12.dat", "mmd_3p28.dat"]


def modulus_order(deck_text):
    """The modulus sequence that the deck announces on its '* Modulus order' line."""
    match = re.search(r"^\* Modulus order ([0-9 ]+);", deck_text, re.MULTILINE)
    if not match:
        raise ValueError("deck has no '* Modulus order' line")
    return [int(word) for word in match.group(1).split()]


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

    return {
        "duty_min": float(np.min(duty)),
        "duty_max": float(np.max(duty)),
        "count_errors": count_errors,
        "read_clear": clear,
        "restart_cycles": float((fb_rises[0] - releases[0]) / period),
    }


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
    results = []
    for name in RUNS:
        time, values = read_wrdata(folder / name, len(COLUMNS))
        results.append(analyse(time, dict(zip(COLUMNS, values)), expected))
    figures = combine(results)
    print(f"duty_min_pct = {figures['duty_min_pct']:.2f}")
    print(f"duty_max_pct = {figures['duty_max_pct']:.2f}")
    print(f"count_errors = {figures['count_errors']}")
    print(f"read_clear_ps = {figures['read_clear_ps']:.1f}")
    print(f"restart_cycles = {figures['restart_cycles']:.2f}")


if __name__ == "__main__":
    main()
