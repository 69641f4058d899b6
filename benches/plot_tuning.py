#!/usr/bin/env python3
"""Plot the DCO tuning curves from the table that the dco bench leaves in its run folder."""
import argparse
import csv
import datetime
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 32:
        raise ValueError(f"{path}: {len(rows)} bands, expected 32")
    bands = [int(row["band"]) for row in rows]
    low = [float(row["fine0_ghz"]) for row in rows]
    high = [float(row["fine2047_ghz"]) for row in rows]
    return bands, low, high


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path, help="tuning_table.csv from a dco bench run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=Path("doc/plots/tuning_tt.png"))
    args = parser.parse_args()

    bands, low, high = read_table(args.table)
    date = datetime.date.fromtimestamp(args.table.stat().st_mtime).isoformat()

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=120)
    axes.plot(bands, low, "o-", markersize=3, label="fine code 0")
    axes.plot(bands, high, "s-", markersize=3, label="fine code 2047")
    axes.axhspan(3.12, 3.28, color="0.9", zorder=0, label="3.12 to 3.28 GHz")
    axes.set_xlabel("coarse band")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(-0.5, 31.5)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(f"DCO tuning, dco bench at {args.corner}, trap 6 ps step, run of {date}", fontsize=9)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
