#!/usr/bin/env python3
"""Phase noise by source at the loop's worst case, from a parameter set that a model bench run saved."""
import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.figures import JITTER_METHOD, noise_curves  # noqa: E402
from model.noise import BAND_HIGH_HZ, BAND_LOW_HZ  # noqa: E402
from model.parameters import F_REF, LoopParameters  # noqa: E402

LABELS = {
    "dco": "DCO", "reference": "reference", "refbuf": "refbuf", "dtc": "DTC", "bbpd": "BBPD input noise",
    "limit_cycle": "BBPD slicing", "residual": "MASH residual after DTC", "quantisation": "fine code quantisation",
    "dither": "gain-control dither",
}


def run_name(params, given):
    name = given or params.sources.get("run")
    if not name or not str(name).strip():
        raise ValueError("the run that made the parameters must be named (--run, or 'run' in the set's sources)")
    return str(name).strip()


def plot(params, run, output, seed=1):
    case = noise_curves(params, seed=seed)
    budget = case["budget"]
    grid = budget["grid"]
    carrier = F_REF * case["word"]
    inside = (grid >= BAND_LOW_HZ) & (grid <= BAND_HIGH_HZ)

    figure, axis = plt.subplots(figsize=(9, 5.5))
    total = np.zeros_like(grid)
    for source, psd in budget["psd"].items():
        total += psd
        share = case["shares"][source] * 1e12
        level = 10 * np.log10(np.maximum(psd, 1e-60) * (2 * math.pi * carrier) ** 2 / 2)
        axis.semilogx(grid[inside], level[inside], label=f"{LABELS.get(source, source)} ({share:.3f} ps)")
    level = 10 * np.log10(total * (2 * math.pi * carrier) ** 2 / 2)
    axis.semilogx(grid[inside], level[inside], color="black", linewidth=2,
                  label=f"total ({case['jitter'] * 1e12:.3f} ps rms)")
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_ylim(-170, -80)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    axis.set_title(f"hemclock phase noise by source at {carrier / 1e9:.2f} GHz, {params.corner}, Kp {case['kp']}"
                   f"\nrun: {run}", fontsize=9)
    figure.text(0.5, 0.01, f"Loop model {JITTER_METHOD}.", ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=120)
    plt.close(figure)
    return case


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="JSON written by LoopParameters.save in a model bench run")
    parser.add_argument("--run", help="the run that wrote it (command, corner, date); default: sources['run']")
    parser.add_argument("--output", required=True, help="PNG to write")
    arguments = parser.parse_args(argv)
    params = LoopParameters.load(arguments.parameters)
    case = plot(params, run_name(params, arguments.run), arguments.output)
    print(f"wrote {arguments.output}: {case['jitter'] * 1e12:.3f} ps rms at {case['word']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, TypeError, OSError) as error:
        print(f"plot_noise failed: {error}", file=sys.stderr)
        sys.exit(1)
