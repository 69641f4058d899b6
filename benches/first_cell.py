#!/usr/bin/env python3
"""First-cell bench figures: the highest CKV frequency at which the first two cells count 4 and 5 right."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.measure import crossings, read_wrdata  # noqa: E402

COLUMNS = ["ckv", "fo2", "p", "rst"]
COUNTS = (4, 5)          # CKV periods in an fo2 cycle with P low and high
RUN = "first_cell.dat"
SETTLE = 3      # fo2 cycles skipped after each release of rst


def cycles(time, signals):
    """Each fo2 cycle after a release of rst: its CKV count, its expected count and its CKV frequency."""
    missing = [name for name in COLUMNS if name not in signals]
    if missing:
        raise ValueError(f"missing signals: {missing}")
    half = 0.5 * float(np.max(signals["ckv"]))
    if half < 0.3:
        raise ValueError("CKV never reaches the logic level")
    ckv = crossings(time, signals["ckv"], half, "rise")
    fo = crossings(time, signals["fo2"], half, "rise")
    releases = crossings(time, signals["rst"], half, "fall")
    if releases.size == 0:
        raise ValueError("rst is never released")
    ends = np.append(crossings(time, signals["rst"], half, "rise"), np.inf)
    result = []
    for release in releases:
        stop = ends[ends > release][0]
        edges = fo[(fo > release) & (fo < stop)][SETTLE:]
        for start, end in zip(edges[:-1], edges[1:]):
            inside = ckv[(ckv > start) & (ckv <= end)]
            before = ckv[ckv <= start]
            if inside.size == 0 or before.size == 0:
                raise ValueError(f"no CKV edge in or before the fo2 cycle at {start:.4e} s")
            # The count is the cycle's length in CKV periods. Counting CKV edges between fo2 edges
            # would add one wherever fo2's delay from its CKV edge grows past a whole period.
            period = float(np.mean(np.diff(np.concatenate([before[-1:], inside]))))
            swallow = np.interp(start, time, signals["p"]) > half
            result.append({"count": int(round((end - start) / period)), "expected": COUNTS[int(swallow)],
                           "frequency": 1 / period})
    return result


def highest_right(run):
    """Highest frequency reached before the first wrong count, for each expected count."""
    limits = {}
    for modulus in COUNTS:
        part = [cycle for cycle in run if cycle["expected"] == modulus]
        if len(part) < 10:
            raise ValueError(f"fewer than ten cycles by {modulus}")
        highest = 0.0
        for cycle in part:
            if cycle["count"] != modulus:
                break
            highest = max(highest, cycle["frequency"])
        limits[modulus] = highest
    return limits


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, values = read_wrdata(folder / RUN, len(COLUMNS))
    limits = highest_right(cycles(time, dict(zip(COLUMNS, values))))
    print(f"fmax_by4_ghz = {limits[4] * 1e-9:.3f}")
    print(f"fmax_by5_ghz = {limits[5] * 1e-9:.3f}")
    print(f"fmax_ghz = {min(limits.values()) * 1e-9:.3f}")


if __name__ == "__main__":
    main()
