"""The loop model against the transistor loop on what both runs share deterministically."""
import numpy as np

from benches import loop_measure


def _slew(phase, change):
    """Mean FB movement a cycle from the first compared edge to the first changed decision.

    Every decision before it points the same way, and the first of them acts on half a cycle
    only, so a whole-cycle fit would weigh that half differently from run to run.
    """
    stop = phase.size - 1 if change is None else change
    if stop < 1:
        raise ValueError("the decision changes at the first compared edge, so there is no slew")
    return float((phase[stop] - phase[0]) / stop)


def _checked(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 8 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must hold eight finite values or more")
    return array


def figures(error, offsets, change, hold_start):
    """Slew up to the first sign change, and the mean and rms of the error over the hold window.

    The slew is taken on the error plus each edge's reference offset, which is FB against the
    noiseless reference, so the shared stimulus does not mask it.
    """
    window = error[hold_start:]
    return {
        "slew": _slew(error + offsets, change),
        "mean": float(np.mean(window)),
        "rms": float(np.std(window)),
    }


def compare(record, runs):
    """Relative differences of the averaged model runs from the transistor record, in %.

    record holds the transistor run's FB-minus-CKD errors (s), its BBPD decisions (1 early), the
    timing offset of the reference edge behind each CKD edge (s, later positive) and its lock
    point (s). runs holds one model error array a seed, over the same compared edges and offsets.
    The hold window is the transistor run's, from its first changed decision to the end.
    """
    for key in ("error", "signs", "reference_offset", "lock_point"):
        if key not in record:
            raise ValueError(f"the transistor record has no {key}")
    error = _checked("the transistor errors", record["error"])
    offsets = np.asarray(record["reference_offset"], dtype=float)
    if offsets.shape != error.shape or not np.all(np.isfinite(offsets)):
        raise ValueError("the transistor record needs one finite reference offset a compared edge")
    signs = np.asarray(record["signs"])
    if signs.shape != error.shape or not np.all((signs == 0) | (signs == 1)):
        raise ValueError("the transistor record needs one 0 or 1 decision a compared edge")
    lock_point = float(record["lock_point"])
    if not np.isfinite(lock_point):
        raise ValueError("the lock point is not a number")
    if len(runs) == 0:
        raise ValueError("no model runs to compare")

    change = loop_measure.first_sign_change(signs)
    if change is None:
        raise ValueError("the transistor run never changes sign, so it has no hold window")
    # FB's own first error, without the stimulus on its CKD edge
    first_error = error[0] + offsets[0] - lock_point
    if abs(first_error) < 1e-15:
        raise ValueError("the first error sits at the lock point")
    transistor = figures(error, offsets, change, change)

    model = []
    for index, run in enumerate(runs):
        run = _checked(f"model run {index}", run)
        if run.shape != error.shape:
            raise ValueError(f"model run {index} has {run.size} edges, the transistor run {error.size}")
        model_signs = (run < lock_point).astype(int)
        model.append(figures(run, offsets, loop_measure.first_sign_change(model_signs), change))
    averaged = {key: float(np.mean([item[key] for item in model])) for key in transistor}

    if transistor["rms"] <= 0 or transistor["slew"] == 0:
        raise ValueError("the transistor run has no slew or no spread in its hold window")
    parts = {
        "slew_error_pct": abs(averaged["slew"] - transistor["slew"]) / abs(transistor["slew"]) * 100,
        "hold_mean_error_pct": abs(averaged["mean"] - transistor["mean"]) / abs(first_error) * 100,
        "hold_rms_error_pct": abs(averaged["rms"] - transistor["rms"]) / transistor["rms"] * 100,
    }
    result = {"step_error_pct": max(parts.values())}
    result.update(parts)
    result.update({
        "slew_transistor_ps": transistor["slew"] * 1e12, "slew_model_ps": averaged["slew"] * 1e12,
        "hold_mean_transistor_ps": transistor["mean"] * 1e12, "hold_mean_model_ps": averaged["mean"] * 1e12,
        "hold_rms_transistor_ps": transistor["rms"] * 1e12, "hold_rms_model_ps": averaged["rms"] * 1e12,
        "model_seeds": len(runs),
    })
    return result
