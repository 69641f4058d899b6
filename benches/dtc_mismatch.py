#!/usr/bin/env python3
"""DTC under the kit's mismatch: bit weights of one sample and the loop model's fractional spur with them."""
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import block_noise, spice_run  # noqa: E402
from benches.spice_run import SimulationError  # noqa: E402
from model.figures import SPUR_WORDS, fractional_spur  # noqa: E402
from model.loop import Settings  # noqa: E402
from model.parameters import LoopParameters  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# The rest of the loop comes from the typical set that the logic bench also uses. The row is judged
# at tt only, and the spur follows the DTC's table far more than the DCO's or the detector's figures.
LOOP_PARAMETERS = ROOT / "tests" / "cases" / "logic_parameters_tt.json"
# the model bench's seeds for its spur words
SEED = 1
SPUR_SEED_OFFSET = 100


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def with_dtc(params, lsb, inl):
    """The parameter set with the DTC's LSB and INL table of one sample in place of its own."""
    inl = [float(value) for value in np.asarray(inl, dtype=float)]
    if len(inl) != len(params.dtc_inl_s):
        raise ValueError(f"the INL table has {len(inl)} codes, not {len(params.dtc_inl_s)}")
    sources = dict(params.sources)
    sources["dtc"] = "benches/dtc_mismatch.py: bit weights of this mismatch sample from the model bench's weight run"
    return replace(params, dtc_lsb_s=float(lsb), dtc_inl_s=inl, sources=sources)


def worst_spur(spurs):
    """(dBc, offset, word) of the strongest line over the words; spurs holds (dBc, offset, word)."""
    spurs = list(spurs)
    if not spurs:
        raise ValueError("no spur word was run")
    for level, offset, word in spurs:
        if not math.isfinite(level):
            raise ValueError(f"the spur at {word} came out as {level}")
    return max(spurs, key=lambda item: item[0])


def spur_over_words(params, settings, words=SPUR_WORDS, seed=SEED):
    spurs, drifting = [], 0
    for index, word in enumerate(words):
        (level, offset), lms_drifting = fractional_spur(params, word, settings, seed + SPUR_SEED_OFFSET + index)
        spurs.append((level, offset, word))
        drifting += int(lms_drifting)
    return worst_spur(spurs), drifting


def printable(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SimulationError(f"{name} is not a finite number ({value!r})")
    return f"{name} = {value:.6g}"


def main():
    c = spice_run.corner()
    c["dir"].mkdir(parents=True, exist_ok=True)
    started = cpu_seconds()

    weights, _ = block_noise.measure_weights(c)
    params = with_dtc(LoopParameters.load(LOOP_PARAMETERS), weights["lsb"], weights["inl"])
    params.save(c["dir"] / "model_parameters.json")
    weight_cpu = cpu_seconds() - started

    (level, offset, word), drifting = spur_over_words(params, Settings())

    lsb = weights["lsb"]
    lines = [
        printable("spur_dbc", level),
        printable("spur_word", word),
        printable("spur_offset_mhz", offset / 1e6),
        printable("lms_drifting_runs", drifting),
        printable("range_ps", lsb * block_noise.FULL_SCALE * 1e12),
        printable("lsb_ps", lsb * 1e12),
        printable("inl_ps", float(np.max(np.abs(weights["inl"]))) * 1e12),
        printable("superposition_error_ps", weights["superposition"] * 1e12),
    ]
    for bit, weight in enumerate(weights["weights"]):
        lines.append(printable(f"bit{bit}_lsb", weight / lsb))
    lines.append(printable("weight_cpu_min", weight_cpu / 60))
    lines.append(printable("dtc_mismatch_cpu_min", (cpu_seconds() - started) / 60))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError, ArithmeticError, KeyError, TypeError) as error:
        print(f"dtc_mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
