#!/usr/bin/env python3
"""Duty bench: FB's distance from half a period at each modulus, on a short run at the top of the band."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import retimer  # noqa: E402
from benches.measure import crossings, duty_cycles  # noqa: E402

FREQUENCY = 3.28e9
# every modulus once, in steps the MASH can make, and one cycle more so that the last one closes
ORDER = [23, 25, 27, 28, 26, 24, 23]
COLUMNS = ["ckv", "fb", "restart", "p0", "p1", "p2", "p3", "to_rt"]


def figures(time, signals, begin, end):
    """Worst distance of the duty from one half over the moduli, and the duty's range."""
    cycles = retimer.fb_cycles(time, signals, begin, end)
    if not cycles:
        raise retimer.BenchError("no FB cycles to judge")
    errors = sum(cycle["count"] != cycle["word"] for cycle in cycles)
    if errors:
        raise retimer.BenchError(f"{errors} FB cycles counted other than their modulus")
    half = 0.5 * float(np.max(signals["ckv"]))
    rises = crossings(time, signals["fb"], half, "rise")
    rises = rises[(rises >= begin) & (rises < end)]
    falls = crossings(time, signals["fb"], half, "fall")
    duty = duty_cycles(rises, falls)[:len(cycles)]
    by_modulus = {}
    for cycle, value in zip(cycles, duty):
        by_modulus.setdefault(cycle["word"], []).append(float(value))
    missing = sorted(set(retimer.MODULI) - set(by_modulus))
    if missing:
        raise retimer.BenchError(f"no FB cycle of N {missing}")
    every = [value for values in by_modulus.values() for value in values]
    return {
        "duty_offset_pct": 100 * max(abs(value - 0.5) for value in every),
        "duty_min_pct": 100 * min(every),
        "duty_max_pct": 100 * max(every),
        "by_modulus": {modulus: 100 * float(np.mean(values)) for modulus, values in sorted(by_modulus.items())},
    }


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"duty bench: missing environment: {error}", file=sys.stderr)
        return 2
    try:
        run = retimer.run_sweep(directory, header, netlist, order=ORDER,
                                chirp=(FREQUENCY, FREQUENCY, len(ORDER)), name="duty", bench="duty",
                                columns=COLUMNS)
        result = figures(*run)
    except (retimer.BenchError, ValueError, OSError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        return 1
    for modulus, value in result["by_modulus"].items():
        print(f"duty_n{modulus}_pct = {value:.2f}")
    print(f"duty_min_pct = {result['duty_min_pct']:.2f}")
    print(f"duty_max_pct = {result['duty_max_pct']:.2f}")
    print(f"duty_offset_pct = {result['duty_offset_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
