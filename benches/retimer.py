#!/usr/bin/env python3
"""Re-timer bench: the divider on the MASH's own P streams, re-timer slack, and a CKV chirp to the highest frequency.

The logic runs in ngspice's d_cosim from the Icarus image that `make logic` builds. Icarus can host
one simulation in an ngspice process, so each frequency word gets a deck of its own. The MASH streams
at 24.96 and 26.24 hardly ever reach N = 23 or 28, so the chirp runs in a third deck with a fixed
order of moduli, which changes two CKV periods after each FB edge, as the logic's register would.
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
CHIRP = (3.3e9, 4.5e9, 24)   # start and stop frequency, and FB cycles
RUNS = [("low", 24.96, 3.12e9), ("high", 26.24, 3.28e9)]
# every modulus once in six cycles, in steps the MASH can make and one group bit at a time
SWEEP_ORDER = [23, 25, 27, 28, 26, 24]
MODULI = range(23, 29)
COLUMNS = ["ckv", "fb", "restart", "p0", "p1", "p2", "p3", "to_rt", "x5", "x7"]
PROBES = {"to_rt": "xdut.to_rt", "x5": "xdut.xretimer.x5", "x7": "xdut.xretimer.x7"}
LOGIC_OUTPUTS = (["p3", "p2", "p1", "p0", "g1", "g0", "restart"]
                 + [f"{name}{bit}" for name, width in (("dtc", 11), ("fine", 11), ("prop", 5), ("band", 5))
                    for bit in reversed(range(width))])

HEAD = """\
{title}
.include {header}
.include {netlist}
.include {root}/spice/mmd.sp

vdd vdd 0 {{vdd}}

* CKV from a PWL source behind the kit inverters nearest the clock buffer's last two stages
vck ck0 0 pwl(
{clock}
+ )
xck1 ck1 ck0 vdd 0 sg13g2_inv_4
xck2 ckv ck1 vdd 0 sg13g2_inv_8

* restart, released {release}
vrs rs0 0 pwl(
{restart}
+ )
xrs restart rs0 vdd 0 sg13g2_inv_1
"""

TAIL = """
xdut ckv p0 p1 p2 p3 g0 g1 restart fb vdd 0 mmd

* FB load: BBPD data input and the logic's input bridge, with wire
cfb fb 0 15f

.option method=trap
.control
tran 2p {stop:.4e} 0 20p
wrdata {name}.dat {probes}
.endc
.end
"""

STREAM_LOGIC = """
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
"""

SWEEP_WORDS = """
* moduli, each switched two CKV periods after the FB edge that would register it
{words}
xd0 p0 p0s vdd 0 sg13g2_inv_1
xd1 p1 p1s vdd 0 sg13g2_inv_1
xd2 p2 p2s vdd 0 sg13g2_inv_1
xd3 p3 p3s vdd 0 sg13g2_inv_1
xd4 g0 g0s vdd 0 sg13g2_inv_1
xd5 g1 g1s vdd 0 sg13g2_inv_1
"""
DECK = HEAD + STREAM_LOGIC + TAIL
SWEEP_DECK = HEAD + SWEEP_WORDS + TAIL
FIRST_LAUNCH = 24
PLACEMENT = 2           # CKV rising edges from to_rt rising to the FB edge that it launches


class BenchError(Exception):
    pass


def segments(word, frequency):
    """(start, stop, frequency at start, frequency at stop) of the stream's one CKV segment."""
    return [(0.0, RESTART + (LATENCY + STREAM_CYCLES * word + 2) / frequency, frequency, frequency)]


def sweep_plan(order=SWEEP_ORDER, chirp=CHIRP):
    """CKV rising edges of the chirp, the moduli in order, and the switch instant of each word source.

    The word of FB cycle j reaches the pins two CKV periods after the edge that launches FB edge j - 1,
    well before the cells read it in the last four CKV periods of cycle j - 1."""
    start, stop, cycles = chirp
    moduli = [order[index % len(order)] for index in range(cycles)]
    count = FIRST_LAUNCH + sum(moduli) + 3
    periods = [1 / (start + (stop - start) * k / count) for k in range(count)]
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    launch = FIRST_LAUNCH + np.concatenate([[0], np.cumsum(moduli)])
    switches = {index: float(edges[launch[index - 1] + 2]) for index in range(1, len(moduli))}
    return edges, moduli, switches


def word_sources(moduli, switches):
    """PWL sources of p0..p3, g0 and g1, inverted, for the kit inverters in front of the pins."""
    def bits(modulus):
        value = modulus - 16
        return [(value >> bit) & 1 for bit in range(4)] + [int(modulus >= 24), int(modulus >= 28)]

    lines = []
    for index, name in enumerate(["p0", "p1", "p2", "p3", "g0", "g1"]):
        level = 1 - bits(moduli[0])[index]
        points = [(0.0, level)]
        for cycle in range(1, len(moduli)):
            new = 1 - bits(moduli[cycle])[index]
            if new != level:
                points += [(switches[cycle], level), (switches[cycle] + 30e-12, new)]
                level = new
        lines.append(f"v{name} {name}s 0 pwl(\n{pwl(points)}\n+ )")
    return "\n".join(lines)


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


def restart_points(release):
    """Source levels for the inverter in front of restart: low while restart is held."""
    return [(0.0, 0), (release, 0), (release + 20e-12, 1)]


def pwl(points):
    words = [f"{time * 1e12:.2f}p {'{vdd}' if level else 0}" for time, level in points]
    return "\n".join("+ " + " ".join(words[index:index + 8]) for index in range(0, len(words), 8))


def probes(columns):
    return " ".join(f"v({PROBES.get(column, column)})" for column in columns)


def simulate(directory, name, text, columns=COLUMNS):
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    data = directory / f"{name}.dat"
    if data.exists():
        data.unlink()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise BenchError(f"ngspice failed on {name}, see {name}.log")
    time, values = read_wrdata(data, len(columns))
    return time, dict(zip(columns, values))


def run_stream(directory, header, netlist, name, word, frequency):
    parts = segments(word, frequency)
    text = DECK.format(
        title=f"retimer bench {name}: word {word}, CKV {frequency * 1e-9:.2f} GHz", name=name, word=word,
        header=header, netlist=netlist, root=ROOT, release=f"{RESTART * 1e9:.1f} ns after the start",
        clock=pwl(clock_points(parts)), restart=pwl(restart_points(RESTART)), image=LOGIC_IMAGE,
        outputs=" ".join(f"d_{net}" for net in LOGIC_OUTPUTS), stop=parts[-1][1], probes=probes(COLUMNS))
    time, signals = simulate(directory, name, text)
    return time, signals, 0.0, float(time[-1])


def run_sweep(directory, header, netlist, order=SWEEP_ORDER, chirp=CHIRP, name="sweep", bench="retimer",
              columns=COLUMNS):
    edges, moduli, switches = sweep_plan(order, chirp)
    points = []
    for begin, end in zip(edges[:-1], edges[1:]):
        points += [(begin, 0), (begin + EDGE, 1), ((begin + end) / 2, 1), ((begin + end) / 2 + EDGE, 0)]
    release = edges[6] + 0.55 * (edges[7] - edges[6])
    title = (f"{bench} bench {name}: moduli {' '.join(map(str, order))} over and over, "
             f"CKV from {chirp[0] * 1e-9:.2f} to {chirp[1] * 1e-9:.2f} GHz")
    text = SWEEP_DECK.format(
        title=title, name=name, header=header, netlist=netlist, root=ROOT,
        release="between CKV edges 6 and 7, so edge 24 launches the first FB edge", clock=pwl(points),
        restart=pwl(restart_points(release)), words=word_sources(moduli, switches), stop=float(edges[-1]),
        probes=probes(columns))
    time, signals = simulate(directory, name, text, columns)
    return time, signals, 0.0, float(time[-1])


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
    to_rt = crossings(time, signals["to_rt"], half, "rise")
    result = []
    loaded = word(fb[0] - 2 * period)
    for index in range(fb.size - 1):
        inside = ckv[launch[index]:launch[index + 1] + 1]
        closing = fb[index + 1]
        # an FB edge with no to_rt edge in its cycle has no right CKV edge, so it reads as misplaced
        source = to_rt[(to_rt < closing) & (to_rt > fb[index])]
        placed = int(np.count_nonzero((ckv > source[-1]) & (ckv <= closing))) if source.size else 0
        result.append({"count": int(launch[index + 1] - launch[index]), "word": loaded,
                       "period": float(np.median(np.diff(inside))), "placed": placed})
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


def right_limits(cycles, right):
    """Highest frequency up to the first cycle that is not right, and the highest right one of each N."""
    highest, by_modulus = 0.0, {}
    for cycle in cycles:
        if not right(cycle):
            break
        frequency = 1 / cycle["period"]
        highest = max(highest, frequency)
        by_modulus[cycle["word"]] = max(by_modulus.get(cycle["word"], 0.0), frequency)
    return highest, by_modulus


def chirp_limits(cycles):
    """Highest frequency up to which every cycle counted right, and the highest right count of each N below it."""
    return right_limits(cycles, lambda cycle: cycle["count"] == cycle["word"])


def placement_limits(cycles):
    """Highest frequency at which each N's closing FB edge came on the right CKV edge, up to the first that did not."""
    return right_limits(cycles, lambda cycle: cycle["placed"] == PLACEMENT)[1]


def analyse(streams, sweeps):
    """streams and sweeps: lists of (time, signals, begin, end)."""
    errors, misplaced = 0, 0
    sampler, path, limits = [], [], []
    by_modulus, placed = {}, {}
    for time, signals, begin, end in streams + sweeps:
        missing = [name for name in COLUMNS if name not in signals]
        if missing:
            raise BenchError(f"missing signals: {missing}")
    for time, signals, begin, end in streams:
        stream = fb_cycles(time, signals, begin, end)
        if len(stream) < 4:
            raise BenchError("fewer than four FB cycles in a stream")
        if len({cycle["word"] for cycle in stream}) < 2:
            raise BenchError("a stream never changed its modulus")
        errors += sum(cycle["count"] != cycle["word"] for cycle in stream)
        misplaced += sum(cycle["placed"] != PLACEMENT for cycle in stream)
        more_sampler, more_path = slack(time, signals, begin, end)
        sampler += more_sampler
        path += more_path
    for time, signals, begin, end in sweeps:
        cycles = fb_cycles(time, signals, begin, end)
        if len(cycles) < 3:
            raise BenchError("the chirp gave fewer than three FB cycles")
        highest, reached = chirp_limits(cycles)
        limits.append(highest)
        for modulus, frequency in reached.items():
            by_modulus[modulus] = max(by_modulus.get(modulus, 0.0), frequency)
        for modulus, frequency in placement_limits(cycles).items():
            placed[modulus] = max(placed.get(modulus, 0.0), frequency)
    if not streams or not limits:
        raise BenchError("a stream or the chirp is missing")
    if min(limits) <= 0:
        raise BenchError("no FB cycle of the chirp counted right")
    if not sampler:
        raise BenchError("no FB edge to time the re-timer on")
    worst_sampler = min(sampler, key=lambda item: item[0] / item[1])
    worst_path = min(path, key=lambda item: item[0] / item[1])
    # a modulus that the chirp never counted or placed right reads zero, so the figure fails its row
    every = min(by_modulus.get(modulus, 0.0) for modulus in MODULI)
    retimer = min(placed.get(modulus, 0.0) for modulus in MODULI)
    return {
        "count_errors": int(errors),
        "placement_errors": int(misplaced),
        "stream_errors": int(errors + misplaced),
        "fmax_ghz": 1e-9 * retimer,
        "sampler_slack_ps": 1e12 * worst_sampler[0],
        "sampler_slack_pct": 100 * worst_sampler[0] / worst_sampler[1],
        "path_slack_ps": 1e12 * worst_path[0],
        "path_slack_pct": 100 * worst_path[0] / worst_path[1],
        "count_fmax_ghz": 1e-9 * min(limits),
        "count_fmax_every_n_ghz": 1e-9 * every,
    }


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"retimer bench: missing environment: {error}", file=sys.stderr)
        return 2
    if not LOGIC_IMAGE.exists():
        print(f"retimer bench: {LOGIC_IMAGE} is missing, run make logic", file=sys.stderr)
        return 1
    try:
        streams = [run_stream(directory, header, netlist, name, word, frequency)
                   for name, word, frequency in RUNS]
        figures = analyse(streams, [run_sweep(directory, header, netlist)])
    except (BenchError, ValueError, OSError) as error:
        print(f"retimer bench failed: {error}", file=sys.stderr)
        return 1
    print(f"count_errors = {figures['count_errors']}")
    print(f"placement_errors = {figures['placement_errors']}")
    print(f"stream_errors = {figures['stream_errors']}")
    print(f"sampler_slack_ps = {figures['sampler_slack_ps']:.1f}")
    print(f"sampler_slack_pct = {figures['sampler_slack_pct']:.1f}")
    print(f"path_slack_ps = {figures['path_slack_ps']:.1f}")
    print(f"path_slack_pct = {figures['path_slack_pct']:.1f}")
    print(f"fmax_ghz = {figures['fmax_ghz']:.2f}")
    print(f"count_fmax_ghz = {figures['count_fmax_ghz']:.2f}")
    print(f"count_fmax_every_n_ghz = {figures['count_fmax_every_n_ghz']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
