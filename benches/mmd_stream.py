#!/usr/bin/env python3
"""Divider stream bench: the MASH's own P streams, re-timer slack, and a CKV chirp to the highest count.

The logic runs in ngspice's d_cosim from the Icarus image that `make logic` builds. Icarus can host
one simulation in an ngspice process, so each frequency word gets a deck of its own.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.measure import crossings, read_wrdata  # noqa: E402

LOGIC_IMAGE = ROOT / "build/logic/loop_cosim.vvp"
EDGE = 15e-12
RESTART = 2e-9
LATENCY = 19            # CKV cycles from release to the first FB edge, with a cycle of margin
STREAM_CYCLES = 8
CHIRP = (2.8e9, 5.6e9, 20)   # start and stop frequency, and FB cycles at about N = 26
RUNS = [("low", 24.96, 3.12e9, True), ("high", 26.24, 3.28e9, False)]
COLUMNS = ["ckv", "fb", "restart", "p0", "p1", "p2", "p3", "to_rt", "x5", "x7"]
LOGIC_OUTPUTS = (["p3", "p2", "p1", "p0", "g1", "g0", "restart"]
                 + [f"{name}{bit}" for name, width in (("dtc", 11), ("fine", 11), ("prop", 5), ("band", 5))
                    for bit in reversed(range(width))])

DECK = """\
mmd_stream bench {name}: word {word}, CKV {frequency:.2f} GHz{chirp_title}
.include {header}
.include {netlist}
.include {root}/spice/mmd.sp

vdd vdd 0 {{vdd}}

* CKV from a PWL source behind a clock-buffer-sized inverter pair
vck ck0 0 pwl(
{clock}
+ )
xck1 ck1 ck0 vdd 0 sg13g2_inv_2
xck2 ckv ck1 vdd 0 sg13g2_inv_8

* restart, released {restart_ns:.1f} ns after the start and again before the chirp
vrs rs0 0 pwl(
{restart}
+ )
xrs restart rs0 vdd 0 sg13g2_inv_1

* loop logic with the loop frozen; only its P and group reach the divider
vref ref0 0 pulse(0 {{vdd}} 1n 30p 30p 3.97n 8n)
xref ckref ref0 vdd 0 sg13g2_inv_1
vlow low 0 0
vhigh high 0 {{vdd}}
.model to_digital adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12
* inverting bridge, so that one kit inverter restores each bit at its pin
.model to_pin dac_bridge out_low={{vdd}} out_high=0 out_undef={{vdd/2}} t_rise=40p t_fall=40p
.model logic d_cosim simulation="ivlng" delay=1e-12
+ sim_args=["{image}" "+n_frac={word}" "+hold=1" "+restart_cycles=1"]
ain [ckref fb low high] [d_ckref d_fb d_early d_rst] to_digital
alogic [d_ckref d_fb d_early d_rst] [{outputs}] logic
apins [d_p0 d_p1 d_p2 d_p3 d_g0 d_g1] [p0_n p1_n p2_n p3_n g0_n g1_n] to_pin
xp0 p0 p0_n vdd 0 sg13g2_inv_1
xp1 p1 p1_n vdd 0 sg13g2_inv_1
xp2 p2 p2_n vdd 0 sg13g2_inv_1
xp3 p3 p3_n vdd 0 sg13g2_inv_1
xg0 g0 g0_n vdd 0 sg13g2_inv_1
xg1 g1 g1_n vdd 0 sg13g2_inv_1

xdut ckv p0 p1 p2 p3 g0 g1 restart fb vdd 0 mmd

* FB load: BBPD data input and the logic's input bridge, with wire
cfb fb 0 15f

.option method=trap
.control
tran 2p {stop:.4e} 0 6p
wrdata {name}.dat v(ckv) v(fb) v(restart) v(p0) v(p1) v(p2) v(p3) v(xdut.to_rt) v(xdut.xretimer.x5) v(xdut.xretimer.x7)
.endc
.end
"""


class BenchError(Exception):
    pass


def segments(word, frequency, chirp):
    """(start, stop, frequency at start, frequency at stop) of each CKV segment."""
    length = RESTART + (LATENCY + STREAM_CYCLES * word + 2) / frequency
    result = [(0.0, length, frequency, frequency)]
    if chirp:
        start, stop, fb_cycles = CHIRP
        count = round(fb_cycles * word)
        span = RESTART + LATENCY / start + sum(1 / (start + (stop - start) * k / count) for k in range(count))
        result.append((length, length + span, start, stop))
    return result


def clock_points(parts):
    points = []
    for begin, end, first, last in parts:
        time = begin
        while True:
            period = 1 / (first + (last - first) * (time - begin) / (end - begin))
            if time + period > end:
                break
            points += [(time, 0), (time + EDGE, 1), (time + period / 2, 1), (time + period / 2 + EDGE, 0)]
            time += period
    return points


def restart_points(parts):
    """Source levels for the inverter in front of restart: low while restart is held."""
    points = []
    for begin, _, _, _ in parts:
        if points:
            points += [(begin, 1), (begin + 20e-12, 0)]
        else:
            points += [(0.0, 0)]
        points += [(begin + RESTART, 0), (begin + RESTART + 20e-12, 1)]
    return points


def pwl(points):
    words = [f"{time * 1e12:.2f}p {'{vdd}' if level else 0}" for time, level in points]
    return "\n".join("+ " + " ".join(words[index:index + 8]) for index in range(0, len(words), 8))


def run_deck(directory, header, netlist, name, word, frequency, chirp):
    parts = segments(word, frequency, chirp)
    deck = directory / f"{name}.sp"
    deck.write_text(DECK.format(
        name=name, word=word, frequency=frequency * 1e-9,
        chirp_title=f", then a chirp to {CHIRP[1] * 1e-9:.1f} GHz" if chirp else "",
        header=header, netlist=netlist, root=ROOT, restart_ns=RESTART * 1e9,
        clock=pwl(clock_points(parts)), restart=pwl(restart_points(parts)),
        image=LOGIC_IMAGE, outputs=" ".join(f"d_{net}" for net in LOGIC_OUTPUTS),
        stop=parts[-1][1]))
    data = directory / f"{name}.dat"
    if data.exists():
        data.unlink()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise BenchError(f"ngspice failed on {name}, see {name}.log")
    time, values = read_wrdata(data, len(COLUMNS))
    return time, dict(zip(COLUMNS, values)), [begin for begin, _, _, _ in parts]


def fb_cycles(time, signals, begin, end):
    """FB cycles of one segment, each with its CKV count, the word loaded for it and the CKV period."""
    half = 0.5 * float(np.max(signals["ckv"]))
    ckv = crossings(time, signals["ckv"], half, "rise")
    ckv = ckv[(ckv >= begin) & (ckv < end)]
    fb = crossings(time, signals["fb"], half, "rise")
    fb = fb[(fb >= begin) & (fb < end)]
    if fb.size < 3 or ckv.size < 10:
        return []
    bits = [signals[f"p{index}"] for index in range(4)]

    def word(instant):
        return 16 + sum(int(np.interp(instant, time, bit) > half) << index for index, bit in enumerate(bits))

    period = float(np.median(np.diff(ckv[:20])))
    # each FB edge follows the last CKV edge before it by less than a period
    launch = np.searchsorted(ckv, fb) - 1
    if launch[0] < 0:
        raise BenchError("an FB edge comes before any CKV edge of its segment")
    result = []
    loaded = word(fb[0] - 2 * period)
    for index in range(fb.size - 1):
        inside = ckv[launch[index]:launch[index + 1] + 1]
        result.append({"count": int(launch[index + 1] - launch[index]), "word": loaded,
                       "period": float(np.median(np.diff(inside)))})
        loaded = word(fb[index] + 0.25 * (fb[index + 1] - fb[index]))
    return result


def slack(time, signals, begin, end):
    """Arrival margins at the first stage of the sampler and of the output flip-flop, per FB edge."""
    half = 0.5 * float(np.max(signals["ckv"]))
    ckv = crossings(time, signals["ckv"], half, "rise")
    fb = crossings(time, signals["fb"], half, "rise")
    x5 = crossings(time, signals["x5"], half, "fall")
    x7 = crossings(time, signals["x7"], half, "fall")
    sampler, path = [], []
    for edge in fb[(fb >= begin) & (fb < end)]:
        before = ckv[ckv < edge]
        if before.size < 2:
            continue
        take, launch = before[-2], before[-1]
        period = launch - take
        arrival5 = x5[(x5 < take) & (x5 > take - 2 * period)]
        arrival7 = x7[(x7 < launch) & (x7 > take)]
        if arrival5.size == 0 or arrival7.size == 0:
            raise BenchError(f"no sampler or output flip-flop arrival before the FB edge at {edge:.4e} s")
        sampler.append((take - arrival5[-1], period))
        path.append((launch - arrival7[-1], period))
    return sampler, path


def analyse(runs):
    """runs: list of (time, signals, segment starts, has chirp)."""
    errors = 0
    sampler, path, good = [], [], []
    for time, signals, starts, chirp in runs:
        missing = [name for name in COLUMNS if name not in signals]
        if missing:
            raise BenchError(f"missing signals: {missing}")
        bounds = list(zip(starts, starts[1:] + [float(time[-1])]))
        stream = fb_cycles(time, signals, *bounds[0])
        if len(stream) < 4:
            raise BenchError("fewer than four FB cycles in a stream")
        if len({cycle["word"] for cycle in stream}) < 2:
            raise BenchError("a stream never changed its modulus")
        errors += sum(cycle["count"] != cycle["word"] for cycle in stream)
        more_sampler, more_path = slack(time, signals, *bounds[0])
        sampler += more_sampler
        path += more_path
        if chirp:
            cycles = fb_cycles(time, signals, *bounds[1])
            if len(cycles) < 3:
                raise BenchError("the chirp gave fewer than three FB cycles")
            for cycle in cycles:
                if cycle["count"] != cycle["word"]:
                    break
                good.append(1 / cycle["period"])
    if not good:
        raise BenchError("no FB cycle of the chirp counted right")
    if not sampler:
        raise BenchError("no FB edge to time the re-timer on")
    worst_sampler = min(sampler, key=lambda item: item[0] / item[1])
    worst_path = min(path, key=lambda item: item[0] / item[1])
    return {
        "count_errors": int(errors),
        "sampler_slack_ps": 1e12 * worst_sampler[0],
        "sampler_slack_pct": 100 * worst_sampler[0] / worst_sampler[1],
        "path_slack_ps": 1e12 * worst_path[0],
        "path_slack_pct": 100 * worst_path[0] / worst_path[1],
        "fmax_ghz": 1e-9 * max(good),
    }


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"mmd_stream bench: missing environment: {error}", file=sys.stderr)
        return 2
    if not LOGIC_IMAGE.exists():
        print(f"mmd_stream bench: {LOGIC_IMAGE} is missing, run make logic", file=sys.stderr)
        return 1
    try:
        runs = []
        for name, word, frequency, chirp in RUNS:
            time, signals, starts = run_deck(directory, header, netlist, name, word, frequency, chirp)
            runs.append((time, signals, starts, chirp))
        figures = analyse(runs)
    except (BenchError, ValueError, OSError) as error:
        print(f"mmd_stream bench failed: {error}", file=sys.stderr)
        return 1
    print(f"count_errors = {figures['count_errors']}")
    print(f"sampler_slack_ps = {figures['sampler_slack_ps']:.1f}")
    print(f"sampler_slack_pct = {figures['sampler_slack_pct']:.1f}")
    print(f"path_slack_ps = {figures['path_slack_ps']:.1f}")
    print(f"path_slack_pct = {figures['path_slack_pct']:.1f}")
    print(f"fmax_ghz = {figures['fmax_ghz']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
