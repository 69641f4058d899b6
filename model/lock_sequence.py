"""Times of the lock sequence from reset, for one cold start of the loop model."""
import argparse
import math

import numpy as np

from .loop import BIAS_WAIT_CYCLES, START_CYCLES, T_REF, Settings, cold_start
from .parameters import LoopParameters

TRACK_GEAR = 8
WORD = 25.6
CYCLES = 20000


def first_cycle(flags):
    """Index of the first true entry; a sequence that never turns true is an error."""
    hits = np.flatnonzero(np.asarray(flags, dtype=bool))
    if hits.size == 0:
        raise ValueError("the step never happened in the run")
    return int(hits[0])


def sequence(params, word=WORD, cycles=CYCLES, seed=1):
    """(step, time in us from reset) for a start at the lock point with no frequency error."""
    result = cold_start(params, word, settings=Settings(), seed=seed, cycles=cycles, keep_record=True)
    if result.failed:
        raise ValueError(f"the band search failed at word {word}")
    record = result.record
    closed = result.closed_us
    to_us = T_REF * 1e6
    kp_moves = np.flatnonzero(np.diff(record.kp) != 0)
    steps = [
        ("bias wait over, band search starts", (START_CYCLES + BIAS_WAIT_CYCLES) * to_us),
        (f"band {result.band} found, divider released and loop closed", closed),
        ("LMS on its slow step", closed + record.lms_settled_cycle * to_us),
        ("tracking gear reached", closed + first_cycle(record.gear >= TRACK_GEAR) * to_us),
        ("frequency within 50 ppm for good", result.lock_us),
        ("lock flag", result.flag_us),
    ]
    if kp_moves.size:
        first, last = kp_moves[0], kp_moves[-1]
        steps.append((f"first gain-control step, Kp {record.kp[first]} to {record.kp[first + 1]}",
                      closed + (first + 1) * to_us))
        if last != first:
            steps.append((f"last Kp change in the run, to {record.kp[last + 1]}", closed + (last + 1) * to_us))
    for name, value in steps:
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"no time for '{name}' in the run")
    return sorted(steps, key=lambda step: step[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="model_parameters.json from a model bench run")
    parser.add_argument("--word", type=float, default=WORD)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    arguments = parser.parse_args()
    for name, value in sequence(LoopParameters.load(arguments.parameters), arguments.word, arguments.cycles):
        print(f"{value:8.2f} us  {name}")


if __name__ == "__main__":
    main()
