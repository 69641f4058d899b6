#!/usr/bin/env python3
"""Seeded PWL clock sources with Gaussian timing jitter on their edges."""
import argparse
import math
import sys

import numpy as np

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    """A number with an optional SPICE scale letter (30p, 8n, 1.2)."""
    text = str(text).strip().lower()
    scale = 1.0
    if text and text[-1] in SUFFIXES:
        scale = SUFFIXES[text[-1]]
        text = text[:-1]
    try:
        value = float(text) * scale
    except ValueError:
        raise ValueError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def _per_edge(name, value, count):
    array = np.asarray(value, dtype=float)
    if array.ndim == 0:
        array = np.full(count, float(array))
    if array.shape != (count,):
        raise ValueError(f"{name} must be one number or one per edge ({count})")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be finite")
    return array


def edge_times(period, count, sigma, skew=0.0, seed=1, start=0.0):
    """Rising-edge times start + skew + k * period, each moved by its own N(0, sigma) draw.

    sigma and skew may be one number or one per edge. The draws come from a numpy
    Generator seeded with `seed`, one draw per edge, so a run is repeatable.
    """
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"count must be a positive integer, not {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ValueError(f"seed must be a non-negative integer, not {seed!r}")
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, not {period!r}")
    if not math.isfinite(start):
        raise ValueError("start must be finite")
    sigma = _per_edge("sigma", sigma, count)
    skew = _per_edge("skew", skew, count)
    if np.any(sigma < 0):
        raise ValueError("sigma must not be negative")

    draws = np.random.default_rng(seed).standard_normal(count)
    return start + skew + period * np.arange(count) + sigma * draws


def pwl_points(rises, period, rise_time, high, low=0.0, duty=0.5, invert=False):
    """Corner points of a clock whose 50 % crossings sit exactly at `rises`.

    Each pulse falls duty * period after its own rise. With invert the levels swap,
    for a source that feeds an inverting driver.
    """
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size < 1 or not np.all(np.isfinite(rises)):
        raise ValueError("rises must be a non-empty list of finite times")
    if not (math.isfinite(rise_time) and rise_time > 0):
        raise ValueError(f"rise_time must be positive, not {rise_time!r}")
    if not (0 < duty < 1):
        raise ValueError(f"duty must lie between 0 and 1, not {duty!r}")
    if not (math.isfinite(high) and math.isfinite(low)):
        raise ValueError("levels must be finite")
    if invert:
        high, low = low, high

    falls = rises + duty * period
    edges = np.empty(2 * rises.size)
    edges[0::2] = rises
    edges[1::2] = falls
    half = rise_time / 2
    if edges[0] - half <= 0:
        raise ValueError("the first edge starts before time zero")
    if np.any(np.diff(edges) <= rise_time):
        raise ValueError("edges overlap: rise time too long for the pulse widths")

    points = [(0.0, low)]
    for index, time in enumerate(edges):
        before, after = (low, high) if index % 2 == 0 else (high, low)
        points.append((time - half, before))
        points.append((time + half, after))
    return points


def source_line(name, plus, minus, points):
    """An ngspice PWL voltage source, one corner point a continuation line."""
    if not name or not name.lower().startswith("v"):
        raise ValueError(f"a voltage source name starts with v, not {name!r}")
    lines = [f"{name} {plus} {minus} pwl("]
    lines += [f"+ {time:.12e} {value:.6g}" for time, value in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--name", default="vclk")
    parser.add_argument("--plus", default="clk")
    parser.add_argument("--minus", default="0")
    parser.add_argument("--period", type=spice_number, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--sigma", type=spice_number, required=True)
    parser.add_argument("--skew", type=spice_number, default=0.0)
    parser.add_argument("--start", type=spice_number, default=None, help="first nominal edge; one period by default")
    parser.add_argument("--rise", type=spice_number, required=True, help="full ramp time of each edge, 0 to 100 %%")
    parser.add_argument("--high", type=spice_number, required=True)
    parser.add_argument("--low", type=spice_number, default=0.0)
    parser.add_argument("--duty", type=float, default=0.5)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--invert", action="store_true")
    parser.add_argument("--output", default="-")
    args = parser.parse_args(argv)

    try:
        start = args.period if args.start is None else args.start
        rises = edge_times(args.period, args.count, args.sigma, args.skew, args.seed, start)
        points = pwl_points(rises, args.period, args.rise, args.high, args.low, args.duty, args.invert)
        text = source_line(args.name, args.plus, args.minus, points)
    except ValueError as error:
        parser.error(str(error))
    if args.output == "-":
        sys.stdout.write(text)
    else:
        with open(args.output, "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
