#!/usr/bin/env python3
"""Loop model at one corner, with every parameter measured at that corner."""
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import block_noise, spice_run  # noqa: E402
from benches.spice_run import SimulationError  # noqa: E402
from model.parameters import LoopParameters  # noqa: E402

ROW_FIGURES = ("jitter_ps", "spur_dbc", "bw_mhz", "peaking_db", "lock_us")
SEED = 1

# the bbpd bench found the detector a hard slicer at every corner, its slope equal to an ideal one's
BBPD_GAIN_SCALE = 1.0


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def block_parameters(c):
    """Refbuf, DTC and BBPD parameters and the figures behind them."""
    weights, spent = block_noise.measure_weights(c)
    nodes, noise_cpu = block_noise.measure_edge_noise(c, weights["edge"])
    jitter = block_noise.jitter_summary(nodes)
    detector, detector_cpu = block_noise.measure_bbpd(c)
    parameters = {
        "dtc_lsb_s": weights["lsb"],
        "dtc_inl_s": [float(value) for value in weights["inl"]],
        "dtc_jitter_s": jitter["dtc"][0],
        "dtc_flicker_corner_hz": jitter["dtc"][1],
        "refbuf_jitter_s": jitter["refbuf"][0],
        "refbuf_flicker_corner_hz": jitter["refbuf"][1],
        "bbpd_sigma_s": detector["sigma_s"],
        "bbpd_offset_s": detector["offset_s"],
        "bbpd_metastable_s": detector["metastable_s"],
        "bbpd_gain_scale": BBPD_GAIN_SCALE,
    }
    figures = {
        "dtc_inl_max_ps": float(np.max(np.abs(weights["inl"]))) * 1e12,
        "dtc_superposition_error_ps": weights["superposition"] * 1e12,
        "dtc_code0_delay_ps": weights["base"] * 1e12,
    }
    for bit, weight in enumerate(weights["weights"]):
        figures[f"dtc_bit{bit}_ps"] = weight * 1e12
    for item in nodes:
        figures[f"edge_jitter_{item['node'].replace('xdtc.', '').replace('xrefbuf.', 'refbuf_')}_ps"] = item["white_s"] * 1e12
    figures.update({
        "bbpd_regeneration_ps": detector["regeneration_s"] * 1e12,
        "bbpd_resolve_ps": detector["resolve_s"] * 1e12,
        "bbpd_bisection_runs": detector["bisection_runs"],
        "dtc_weights_cpu_s": spent, "edge_noise_cpu_s": noise_cpu, "bbpd_cpu_s": detector_cpu,
    })
    return parameters, figures


def loop_parameters(c, blocks, dco):
    """LoopParameters from the block and DCO figures; a DCO figure must name a field."""
    known = {item.name for item in dataclasses.fields(LoopParameters)}
    values = dict(blocks)
    if "refbuf_flicker_corner_hz" not in known:
        raise SimulationError("the loop model has no refbuf flicker term")
    for name, value in dco.items():
        if name in known:
            values[name] = value
    values["corner"] = c["name"]
    values["sources"] = {
        "dco": "benches/dco_model.py measure_dco at this corner",
        "dtc": "benches/block_noise.py: bit weights from one transient through refbuf and DTC, INL from their sums",
        "jitter": "estimate from .noise at bias points along the full-scale edge, over the edge's slope",
        "bbpd": "offset by bisection, noise by .noise at the balanced input, window from resolution time against skew",
        "bbpd_gain_scale": "hard slicer, from the bbpd bench's jittered runs",
    }
    return LoopParameters(**values)


def printable(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SimulationError(f"{name} is not a number ({value!r})")
    if not math.isfinite(value):
        raise SimulationError(f"{name} came out as {value}")
    return f"{name} = {value:.6g}"


def main():
    c = spice_run.corner()
    c["dir"].mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()

    blocks, block_figures = block_parameters(c)
    block_cpu = cpu_seconds() - started

    from benches.dco_model import measure_dco
    dco, dco_cpu = measure_dco(c)

    params = loop_parameters(c, blocks, dco)
    params.save(c["dir"] / "model_parameters.json")

    from model.figures import loop_figures
    figures = loop_figures(params, seed=SEED)
    missing = [name for name in ROW_FIGURES if name not in figures]
    if missing:
        raise SimulationError(f"the loop model gave no {', '.join(missing)}")

    # A model figure with no finite value (lock_us when a cold start never locks) is left
    # out, so that its row reads as not measured rather than as a made-up number.
    lines, unmade = [], []
    for name in ROW_FIGURES + tuple(name for name in figures if name not in ROW_FIGURES):
        value = figures[name]
        if isinstance(value, (int, float)) and not isinstance(value, bool) and not math.isfinite(value):
            unmade.append(f"{name} ({value})")
        else:
            lines.append(printable(name, value))
    for item in dataclasses.fields(params):
        value = getattr(params, item.name)
        if item.name in ("corner", "sources", "dtc_inl_s"):
            continue
        if isinstance(value, list):
            lines += [printable(f"{item.name}_{index}", entry) for index, entry in enumerate(value)]
        else:
            lines.append(printable(item.name, value))
    lines += [printable(name, value) for name, value in block_figures.items()]
    lines.append(printable("block_cpu_min", block_cpu / 60))
    lines.append(printable("dco_cpu_min", dco_cpu / 60))
    lines.append(printable("model_bench_cpu_min", (cpu_seconds() - started) / 60))
    print("\n".join(lines))
    if unmade:
        print(f"model bench: no finite value for {', '.join(unmade)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError, ArithmeticError, ImportError, KeyError, TypeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
