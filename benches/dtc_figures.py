"""Range, LSB, linearity and launch check of the dtc bench, from its wrdata files."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches.measure import crossings, read_wrdata  # noqa: E402

BITS = 11
FULL_SCALE = (1 << BITS) - 1


def edge_delays(time, dtc_in, ckd, vdd):
    """CKD rising-edge times and the delay of each from its DTC input edge.

    Every input edge must be followed by exactly one CKD edge before the next input edge.
    """
    inputs = crossings(time, dtc_in, vdd / 2, "rise")
    outputs = crossings(time, ckd, vdd / 2, "rise")
    if inputs.size < 2:
        raise ValueError("fewer than two reference edges")
    ends = np.append(inputs[1:], np.inf)
    rises, delays = [], []
    for start, stop in zip(inputs, ends):
        inside = outputs[(outputs > start) & (outputs < stop)]
        if inside.size != 1:
            if stop == np.inf and inside.size == 0:
                break
            raise ValueError(f"input edge at {start:.4e} s is followed by {inside.size} CKD edges")
        rises.append(inside[0])
        delays.append(inside[0] - start)
    return np.array(rises), np.array(delays)


def captured_codes(time, pins, instants, vdd):
    """Code on c0..c10 at each instant, LSB first; -1 where a pin sits between 25 % and 75 % of vdd."""
    if len(pins) != BITS:
        raise ValueError(f"expected {BITS} code pins, got {len(pins)}")
    codes = []
    for instant in instants:
        if not time[0] <= instant <= time[-1]:
            raise ValueError(f"instant {instant:.4e} s lies outside the waveform")
        code = 0
        for bit, pin in enumerate(pins):
            level = np.interp(instant, time, pin) / vdd
            if 0.25 < level < 0.75:
                code = -1
                break
            code |= int(level >= 0.5) << bit
        codes.append(code)
    return np.array(codes)


def static_table(codes, delays):
    """Mean delay of each code, taken only from edges whose code was also used by the edge before."""
    table = {}
    for index in range(1, len(codes)):
        if codes[index] >= 0 and codes[index] == codes[index - 1]:
            table.setdefault(int(codes[index]), []).append(delays[index])
    return {code: float(np.mean(values)) for code, values in table.items()}


def linearity(table):
    """Range, mean step, worst INL against the end-point line and worst DNL of adjacent codes, in s."""
    for end in (0, FULL_SCALE):
        if end not in table:
            raise ValueError(f"code {end} was not swept")
    span = table[FULL_SCALE] - table[0]
    step = span / FULL_SCALE
    if step <= 0:
        raise ValueError("delay does not rise with the code")
    inl = max(abs(delay - table[0] - code * step) for code, delay in table.items())
    pairs = [code for code in table if code + 1 in table]
    if not pairs:
        raise ValueError("no adjacent codes were swept")
    dnl = max(abs(table[code + 1] - table[code] - step) for code in pairs)
    return span, step, inl, dnl


def launch_check(codes, delays, table, step):
    """Edges that follow a code change and whose delay is more than half a step off their code's static delay.

    An unreadable code (-1) counts as an error. A code with no static delay is a bench fault.
    """
    errors = 0
    for index in range(1, len(codes)):
        if codes[index] == codes[index - 1]:
            continue
        if codes[index] < 0:
            errors += 1
            continue
        if int(codes[index]) not in table:
            raise ValueError(f"code {codes[index]} is launched but has no static delay")
        if abs(delays[index] - table[int(codes[index])]) > step / 2:
            errors += 1
    return errors


def launch_margin(time, pins, captures, changed, vdd):
    """Smallest time from the last pin crossing to the CKD edge that captures a new code, in s."""
    last = np.full(len(captures), -np.inf)
    for pin in pins:
        edges = np.concatenate([crossings(time, pin, vdd / 2, "rise"), crossings(time, pin, vdd / 2, "fall")])
        for index, capture in enumerate(captures):
            before = edges[edges < capture]
            if before.size:
                last[index] = max(last[index], before.max())
    margins = [captures[index] - last[index] for index in range(len(captures)) if changed[index]]
    if not margins or not np.all(np.isfinite(margins)):
        raise ValueError("no code change was captured")
    return float(min(margins))


def measure(folder, vdd, skip=3):
    """All figures from one run folder; the first `skip` edges are start-up and are left out."""
    time, (dtc_in, ckd) = read_wrdata(os.path.join(folder, "dtc_edges.txt"), 2)
    pin_time, pins = read_wrdata(os.path.join(folder, "dtc_pins.txt"), BITS)
    rises, delays = edge_delays(time, dtc_in, ckd, vdd)
    captured = captured_codes(pin_time, pins, rises, vdd)
    # the code captured at one CKD edge sets the delay of the next edge
    used = np.concatenate([[-2], captured[:-1]])
    used, delays = used[skip:], delays[skip:]
    table = static_table(used, delays)
    span, step, inl, dnl = linearity(table)
    errors = launch_check(used, delays, table, step)
    changed = np.concatenate([[False], captured[1:] != captured[:-1]])
    changed[: skip + 1] = False
    margin = launch_margin(pin_time, pins, rises, changed, vdd)
    return {
        "range_ps": span * 1e12,
        "lsb_ps": step * 1e12,
        "inl_ps": inl * 1e12,
        "dnl_ps": dnl * 1e12,
        "launch_errors": errors,
        "launch_margin_ns": margin * 1e9,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in measure(folder, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
