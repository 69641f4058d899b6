#!/usr/bin/env python3
"""Run the behavioural loop deck with the logic in d_cosim and print its figures."""
import argparse
import os
import re
import subprocess
import sys
import time
from datetime import date
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop_measure, measure  # noqa: E402

DECK = ROOT / "benches/loop_behavioural.sp"
RUNS = ROOT / "build/loop_behavioural"
VVP = ROOT / "build/logic/loop_behavioural.vvp"

REFERENCE_HZ = 125e6
DCO_HZ = 3.2e9
FINE_LSB_HZ = 55e3
PROP_UNIT_HZ = 12e3
TRACK_GEAR = 8
# The divider counts N_int for the first two periods after restart, one more than the
# MASH accounts for, so the DTC and the divider agree from the third FB edge on
FIRST_ALIGNED = 2
EVENT_NODES = ["fb", "ckd", "early", "p3", "p2", "p1", "p0"]
CODE_NODES = ["f1_a", "f2_a", "q0_a"]

# Kit corners: MOS section, supply and temperature
CORNERS = {
    "tt": ("mos_tt", 1.2, 27),
    "slow": ("mos_ss", 1.14, 125),
    "fast": ("mos_ff", 1.26, -40),
}

# Case settings: plusargs for the logic, stop time, and cycles judged at the end
CASES = {
    "lock": {"plusargs": {}, "stop": "2.4u", "hold": 200, "closed": True},
    "open": {"plusargs": {"hold": "1"}, "stop": "1.2u", "hold": 100, "closed": False},
    "acquire": {"plusargs": {"gear": "0", "gear_stop": "8", "fine": "1100"}, "stop": "4u", "hold": 150,
                "closed": True},
}


class RunError(RuntimeError):
    pass


def read_events(path, names):
    """Read an eprint listing of digital nodes.

    Returns the event times and an integer array (rows = events, columns = names) of
    states: 1, 0, or -1 for an unknown or high-impedance value.
    """
    time_list, rows, header = [], [], False
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if line.startswith("****"):
                # eprint closes with its messages and statistics
                if rows:
                    break
                continue
            if not header:
                header = fields == ["Time", "or", "Step"]
                continue
            if not re.match(r"^[-+0-9.]", fields[0]):
                if fields[0].lower() in names:
                    continue
                raise ValueError(f"{path}:{number}: unexpected line {line.strip()!r}")
            if len(fields) != len(names) + 1:
                raise ValueError(f"{path}:{number}: expected {len(names) + 1} fields, got {len(fields)}")
            row = []
            for value in fields[1:]:
                if len(value) != 2 or value[0] not in "01UXZuxz" or value[1] not in "srzuRSZU":
                    raise ValueError(f"{path}:{number}: bad state {value!r}")
                row.append(int(value[0]) if value[0] in "01" else -1)
            time_list.append(float(fields[0]))
            rows.append(row)
    if not header:
        raise ValueError(f"{path}: no eprint header")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two events")
    times = np.array(time_list)
    if np.any(np.diff(times) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return times, np.array(rows, dtype=int)


def rising_edges(times, states):
    """Times at which a digital state becomes 1 from 0."""
    states = np.asarray(states)
    index = np.nonzero((states[:-1] == 0) & (states[1:] == 1))[0] + 1
    return np.asarray(times)[index]


def falling_edges(times, states):
    """Times at which a digital state becomes 0 from 1."""
    states = np.asarray(states)
    index = np.nonzero((states[:-1] == 1) & (states[1:] == 0))[0] + 1
    return np.asarray(times)[index]


def state_at(times, states, instants):
    """The state in force at each instant (the last event at or before it)."""
    index = np.searchsorted(times, instants, side="right") - 1
    if np.any(index < 0):
        raise ValueError("instant before the first event")
    return np.asarray(states)[index]


def moduli_at(times, p_bits, fb_rises, margin=2e-12):
    """N = 16 + P counted in each FB period, with P<3:0> (columns p3..p0) read just before the FB rise
    that starts it.

    The divider takes P as FB rises, so the value that the logic registers on that edge counts
    in the next period.
    """
    bits = state_at(times, p_bits, np.asarray(fb_rises) - margin)
    if np.any(bits < 0):
        raise ValueError("unknown P bit at an FB edge")
    return 16 + bits @ np.array([8, 4, 2, 1])


def compared_ckd(ckd_rises, fb_rises, period, first=FIRST_ALIGNED):
    """The CKD edges compared with FB edges first to last, each within half a period."""
    fb_rises = np.asarray(fb_rises, dtype=float)
    if fb_rises.size < first + 2:
        raise ValueError(f"only {fb_rises.size} FB edges")
    ckd = np.asarray(ckd_rises, dtype=float)
    ckd = ckd[(ckd > fb_rises[first] - period / 2) & (ckd < fb_rises[-1] + period / 2)]
    if ckd.size < 2:
        raise ValueError("fewer than two CKD edges among the FB edges")
    return ckd


def fb_spread(fb_rises, moduli):
    """Cycle-to-cycle spread (rms of first differences) of the FB period less its count of DCO periods.

    moduli[k] is the count from FB rise k to rise k+1. The DCO period is taken as the mean.
    """
    rises = np.asarray(fb_rises, dtype=float)
    moduli = np.asarray(moduli, dtype=float)
    if rises.size < 4 or moduli.size < rises.size - 1:
        raise ValueError("need four FB edges or more and a modulus for each period")
    periods = np.diff(rises)
    counts = moduli[: periods.size]
    dco_period = periods.sum() / counts.sum()
    return float(np.std(np.diff(periods - counts * dco_period)))


def dco_frequency(fb_rises, moduli):
    """Mean DCO frequency over FB edges, from the count of DCO cycles between the first and last."""
    rises = np.asarray(fb_rises, dtype=float)
    if rises.size < 2 or np.asarray(moduli).size < rises.size - 1:
        raise ValueError("need two FB edges or more and a modulus for each period")
    span = rises[-1] - rises[0]
    if not span > 0:
        raise ValueError("FB edges do not advance")
    return float(np.sum(np.asarray(moduli)[: rises.size - 1]) / span)


def code_delays(ckl, time, values, level, window):
    """Delay from each CKL edge to the first crossing of level by any code waveform within window."""
    crossings = []
    for value in values:
        for edge in ("rise", "fall"):
            crossings.append(measure.crossings(time, value, level, edge))
    crossings = np.sort(np.concatenate(crossings))
    delays = []
    for edge in ckl:
        after = crossings[(crossings > edge) & (crossings < edge + window)]
        if after.size:
            delays.append(after[0] - edge)
    if not delays:
        raise ValueError("no code change follows any CKL edge")
    return np.array(delays)


def proportional_step(plusargs):
    """FB edge movement per cycle (s) of one proportional step in the last gear of the case."""
    gear = int(plusargs["gear_stop"])
    if gear >= TRACK_GEAR:
        hertz = int(plusargs["kp"]) * PROP_UNIT_HZ
    else:
        hertz = (int(plusargs["acq_step"]) >> gear) * FINE_LSB_HZ
    return hertz / DCO_HZ / REFERENCE_HZ


def deck_dtc_lsb(text):
    """The behavioural DTC's LSB (s) from the deck."""
    found = re.findall(r"^\.param dtc_lsb=([0-9.]+)p\b", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise RunError("deck holds no single dtc_lsb parameter")
    return float(found[0]) * 1e-12


def deck_plusargs(text):
    """The logic plusargs written on the deck's d_cosim model line."""
    found = dict(re.findall(r'"\+(\w+)=([^"]*)"', text))
    if "gear" not in found:
        raise RunError("deck holds no logic plusargs")
    return found


def case_deck(text, name, overrides, stop, corner="tt"):
    """The deck for one case at one corner, writing into its own folder."""
    section, vdd, temperature = CORNERS[corner]
    for pattern, line in ((r"^\.lib cornerMOSlv\.lib \w+$", f".lib cornerMOSlv.lib {section}"),
                          (r"^\.temp \S+$", f".temp {temperature}"),
                          (r"^\.param vdd=\S+$", f".param vdd={vdd}")):
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        if count != 1:
            raise RunError(f"deck has no single line for {pattern}")
    for key, value in overrides.items():
        text, count = re.subn(rf'"\+{key}=[^"]*"', f'"+{key}={value}"', text)
        if count != 1:
            raise RunError(f"plusarg {key} found {count} times in the deck")
    text, count = re.subn(r"^tran (\S+) (\S+)", rf"tran \1 {stop}", text, flags=re.MULTILINE)
    if count != 1:
        raise RunError("deck has no single tran line")
    return text.replace("build/loop_behavioural/", f"build/loop_behavioural/{name}/{corner}/")


def spice_init(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    lines = ["set num_threads=1"]
    lines += [f"osdi {path}" for path in sorted((pdk / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    lines.append(f"setcs sourcepath = ( $sourcepath {pdk}/libs.tech/ngspice/models "
                 f"{pdk}/libs.ref/sg13g2_stdcell/spice )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_case(name, case, corner):
    folder = RUNS / name / corner
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("edges.txt", "codes.txt"):
        (folder / stale).unlink(missing_ok=True)
    text = case_deck(DECK.read_text(), name, case["plusargs"], case["stop"], corner)
    deck = folder / "run.sp"
    deck.write_text(text)
    spice_init(folder)

    wall = time.monotonic()
    started = os.times()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}, timeout=3600)
    finished = os.times()
    wall = time.monotonic() - wall
    cpu = (finished.children_user - started.children_user) + (finished.children_system - started.children_system)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    problems = [line for line in output.splitlines()
                if re.search(r"error|warning|reversal|aborted|too small", line, re.IGNORECASE)]
    if result.returncode != 0 or problems or "hemclock_done" not in output:
        raise RunError(f"{name}: {problems[0] if problems else 'exit ' + str(result.returncode)} "
                       f"(see {folder / 'run.log'})")
    return folder, cpu, wall, text


def judge(folder, plusargs, dtc_lsb, hold, closed, cpu, wall):
    period = 1 / REFERENCE_HZ
    times, states = read_events(folder / "edges.txt", EVENT_NODES)
    fb_rises = rising_edges(times, states[:, 0])
    fb_falls = falling_edges(times, states[:, 0])
    ckd_rises = rising_edges(times, states[:, 1])
    if fb_rises.size < hold + 3:
        raise ValueError(f"only {fb_rises.size} FB edges")
    moduli = moduli_at(times, states[:, 3:], fb_rises)
    spread = fb_spread(fb_rises[-hold:], moduli[-hold:]) * 1e12
    if not closed:
        return {"fb_spread_ps": spread, "cpu_s_per_cycle": cpu / (fb_rises.size + 4)}

    ckd = compared_ckd(ckd_rises, fb_rises, period)
    signs = state_at(times, states[:, 2], ckd + period / 8)
    # A noiseless loop keeps the DTC's rounding, so one LSB is allowed beside the steps
    bound = 3 * proportional_step(plusargs) + dtc_lsb
    figures = loop_measure.lock_figures(ckd, fb_rises, signs, period, bound, hold)
    figures["start_error_ps"] = figures.pop("initial_error_ps")

    figures["freq_error_ppm"] = (dco_frequency(fb_rises[-hold - 1:], moduli[-hold - 1:])
                                 / (float(plusargs["n_frac"]) * REFERENCE_HZ) - 1) * 1e6
    figures["prop_step_ps"] = proportional_step(plusargs) * 1e12

    code_time, code_values = measure.read_wrdata(folder / "codes.txt", len(CODE_NODES))
    delays = code_delays(fb_falls[fb_falls > fb_rises[FIRST_ALIGNED]], code_time, code_values, 0.6, 1e-9)
    figures["ckl_to_code_ps"] = float(np.median(delays)) * 1e12
    figures["cpu_s_per_cycle"] = cpu / (fb_rises.size + 4)
    figures["wall_s_per_cycle"] = wall / (fb_rises.size + 4)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help=f"run only these cases ({', '.join(CASES)})")
    parser.add_argument("--corner", default="tt", choices=list(CORNERS))
    arguments = parser.parse_args()
    unknown = [name for name in arguments.cases if name not in CASES]
    if unknown:
        parser.error(f"unknown cases: {', '.join(unknown)}")
    if not VVP.exists():
        raise SystemExit(f"{VVP} is missing: run make logic")

    failed = False
    for name in arguments.cases or list(CASES):
        case = CASES[name]
        try:
            folder, cpu, wall, text = run_case(name, case, arguments.corner)
            figures = judge(folder, deck_plusargs(text), deck_dtc_lsb(text), case["hold"], case["closed"],
                            cpu, wall)
        except (RunError, ValueError, OSError, subprocess.TimeoutExpired) as problem:
            print(f"{name} {arguments.corner}: FAILED: {problem}")
            failed = True
            continue
        print(f"# case {name}, {arguments.corner}, run {date.today().isoformat()}")
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.6g}")
        if name == "lock" and not figures["locked"]:
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
