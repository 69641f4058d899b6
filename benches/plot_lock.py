#!/usr/bin/env python3
"""Plot the FB-minus-CKD error of a closed-loop run (loop_errors.txt of the loop bench)."""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("errors", help="loop_errors.txt from the loop bench's run folder")
    parser.add_argument("--lock-point", type=float, required=True, help="lock point in ps, from the bench's figures")
    parser.add_argument("--bound", type=float, required=True, help="lock bound in ps, from the bench's figures")
    parser.add_argument("--run", required=True, help="the run that made the data, for the title")
    parser.add_argument("--model", help="model_errors.txt from the same run, one column a seed")
    parser.add_argument("--output", default="doc/plots/lock_tt.png")
    args = parser.parse_args(argv)

    error = np.loadtxt(args.errors, ndmin=1)
    if error.size < 2 or not np.all(np.isfinite(error)):
        parser.error(f"{args.errors}: no usable errors")
    cycle = np.arange(error.size)
    model = None
    if args.model:
        model = np.loadtxt(args.model, ndmin=2)
        if model.shape[0] != error.size or not np.all(np.isfinite(model)):
            parser.error(f"{args.model}: {model.shape[0]} model cycles for {error.size} transistor cycles")

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=110)
    axes.plot(cycle, error, marker=".", linewidth=1, label="transistors")
    if model is not None:
        axes.plot(cycle, model.mean(axis=1), linewidth=1, linestyle="--",
                  label=f"model, mean of {model.shape[1]} seeds")
        axes.legend(fontsize=8)
    axes.axhline(args.lock_point, color="grey", linewidth=0.8)
    axes.axhspan(args.lock_point - args.bound, args.lock_point + args.bound, color="grey", alpha=0.15)
    axes.set_xlabel("reference cycle after the divider's start-up cycles")
    axes.set_ylabel("FB - CKD at 50 % (ps)")
    axes.set_title(f"Transistor loop at tt, lock transient ({args.run})", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
