"""Refbuf, DTC and BBPD figures for the loop model, measured at the corner that signoff runs."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import bbpd, jitter, loop, measure, spice_run  # noqa: E402

DTC_BITS = 11
FULL_SCALE = 2 ** DTC_BITS - 1
T_REF = loop.T_REF

# Weight run: code 0 and each bit alone make the table. The other codes check it: the two
# bits that share stage D2, alternate bits, and every bit. Full scale comes last, because
# the noise decks start from the state that the last edge leaves.
CHECK_CODES = (96, 1365, 682, 2047)
WEIGHT_CODES = (0,) + tuple(1 << bit for bit in range(DTC_BITS)) + CHECK_CODES
LAUNCH_DELAY = 4e-9
# the dtc bench's Newton tolerance: at 1e-3 about 1 mV stays on the slow stage nodes
PRECISE_OPTIONS = ".option method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6"

# Nodes of the rising reference edge in order: refbuf, then each loaded DTC node and its follower
EDGE_NODES = (
    ("refbuf", "xrefbuf.mid", "fall"), ("refbuf", "ckref", "rise"),
    ("dtc", "xdtc.nu1", "fall"), ("dtc", "xdtc.nu1_f", "rise"),
    ("dtc", "xdtc.nu2", "fall"), ("dtc", "xdtc.nu2_f", "rise"),
    ("dtc", "xdtc.nu3", "fall"), ("dtc", "xdtc.nu3_f", "rise"),
    ("dtc", "xdtc.nv", "fall"), ("dtc", "xdtc.nv_f", "rise"),
    ("dtc", "xdtc.nd1", "fall"), ("dtc", "xdtc.nd1_f", "rise"),
    ("dtc", "xdtc.nd2", "fall"), ("dtc", "xdtc.nd2_f", "rise"),
    ("dtc", "xdtc.nl", "fall"), ("dtc", "ckd", "rise"),
)
# Full scale is the slowest edge, so the jitter there is the worst over the codes.
NOISE_CODE = WEIGHT_CODES[-1]
# The last point stays short of mid-rail, where the next stage's gain makes the held
# operating point ill-conditioned, and its noise is carried on to the crossing.
SWING_POINTS = (0.03, 0.15, 0.3, 0.42)
NOISE_SWEEP = "dec 4 1e3 1e12"
FIT_LIMIT = 0.3
FIRST_FIT_TOP = 1e10
HOLD_GAIN = 1.0

# BBPD
BISECTION_SPAN = 20e-12
BISECTION_STEPS = 13
RESOLVE_SKEWS = (3e-12, 1e-12, 0.3e-12, 0.1e-12)


class MeasurementError(ValueError):
    pass


# DTC bit weights

def code_pins(c, rises, codes):
    """Code pins from PWL sources through kit inverters.

    Code k reaches the pins LAUNCH_DELAY after edge k-1, so edge k captures it and sets
    it for edge k+1.
    """
    vdd = c["vdd"]
    lines = []
    for bit in range(DTC_BITS):
        level = [0.0 if (code >> bit) & 1 else vdd for code in codes]
        points = [(0.0, level[0])]
        for index in range(1, len(codes)):
            start = rises[index - 1] + LAUNCH_DELAY
            points += [(start, level[index - 1]), (start + 50e-12, level[index])]
        lines.append(jitter.source_line(f"v_dtc{bit}_src", f"dtc{bit}_drive", "0", points))
        lines.append(f"x_dtc{bit}_inv dtc{bit} dtc{bit}_drive vdd 0 sg13g2_inv_1\nc_dtc{bit}_wire dtc{bit} 0 4f\n")
    return "".join(lines)


def path_instances():
    """Refbuf and DTC loaded by the BBPD, wired as in the loop deck."""
    return ("xrefbuf ref_in ckref vdd 0 refbuf\n"
            f"xdtc ckref ckd {' '.join(loop.bits('dtc', DTC_BITS))} vdd 0 dtc\n"
            "xbbpd ckd fb early vdd 0 bbpd\n"
            "c_wire_ckd ckd 0 5f\nc_wire_ckref ckref 0 4f\n")


def edge_vectors():
    return " ".join(f"v({node})" for _, node, _ in EDGE_NODES)


def weight_deck(c, codes=WEIGHT_CODES):
    """One transient through refbuf and DTC with a new code every reference cycle.

    The last code is full scale. The run stops once after the last rising edge and ends
    after the falling one, and the node voltages at both points are the starting guesses
    of the noise decks, with the code register already holding full scale.
    """
    deck = loop.preamble(c, f"hemclock DTC bit weights at {c['name']}", parents=())
    deck = deck.replace(loop.OPTIONS, PRECISE_OPTIONS)
    source, rises = loop.reference_source(c, len(codes) + 1, 0.0, 1, 2e-9)
    deck += source
    deck += code_pins(c, rises, codes)
    deck += loop.static_bits(["fb"], [0], c["vdd"])
    deck += path_instances()
    deck += f"""
.save v(ref_in) {edge_vectors()}
.tran {loop.STEP} {rises[-1] + 7.9e-9} 0 {loop.STEP}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
stop when time > {rises[-1] + 3.9e-9}
run
wrnodev after_edge.ic
delete all
resume
wrnodev before_edge.ic
wrdata weight_waves.txt v(ref_in) {edge_vectors()}
echo hemclock_done
.endc
.end
"""
    return deck, rises


def code_delays(rises_in, rises_out, codes):
    """Delay that each code sets: edge k+1 carries code k, and edge 0 starts from an unknown register."""
    rises_in = np.asarray(rises_in, dtype=float)
    rises_out = np.asarray(rises_out, dtype=float)
    count = len(codes) + 1
    if rises_in.size != count or rises_out.size != count:
        raise MeasurementError(f"expected {count} reference and CKD edges, found {rises_in.size} and {rises_out.size}")
    delays = rises_out - rises_in
    period = np.median(np.diff(rises_in))
    if np.any(delays <= 0) or np.any(delays >= period / 2):
        raise MeasurementError("a CKD edge does not follow its own reference edge")
    return {int(code): float(delay) for code, delay in zip(codes, delays[1:])}


def bit_weights(delays):
    """Delay at code 0 and the weight of each bit, from code 0 and the single-bit codes."""
    needed = [0] + [1 << bit for bit in range(DTC_BITS)]
    missing = [code for code in needed if code not in delays]
    if missing:
        raise MeasurementError(f"codes {missing} were not measured")
    values = np.array([delays[code] for code in needed], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a delay is not a number")
    weights = values[1:] - values[0]
    if np.any(weights <= 0):
        raise MeasurementError(f"bits {np.nonzero(weights <= 0)[0].tolist()} add no delay")
    return float(values[0]), weights


def table_delays(base, weights):
    """Delay of every code, as the sum of its bits' weights."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (DTC_BITS,) or not np.all(np.isfinite(weights)) or not math.isfinite(base):
        raise MeasurementError(f"need a finite base delay and {DTC_BITS} finite bit weights")
    codes = np.arange(FULL_SCALE + 1)
    bits = (codes[:, None] >> np.arange(DTC_BITS)) & 1
    return base + bits @ weights


def superposition_error(delays, table, codes=CHECK_CODES):
    """Largest distance of a measured multi-bit code from the sum of its bits."""
    missing = [code for code in codes if code not in delays]
    if missing:
        raise MeasurementError(f"check codes {missing} were not measured")
    return max(abs(delays[code] - table[code]) for code in codes)


def inl_table(table):
    """LSB and every code's distance from the line through codes 0 and 2047."""
    table = np.asarray(table, dtype=float)
    if table.shape != (FULL_SCALE + 1,) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"need a finite delay for each of the {FULL_SCALE + 1} codes")
    codes = np.arange(FULL_SCALE + 1)
    lsb = (table[-1] - table[0]) / FULL_SCALE
    if not lsb > 0:
        raise MeasurementError("the DTC delay does not rise with the code")
    return float(lsb), table - table[0] - codes * lsb


def measure_weights(c):
    deck, _ = weight_deck(c)
    _, cpu = spice_run.run_deck(c["dir"], "dtc_weights", deck, minutes=10)
    names = ["v(ref_in)"] + [f"v({node})" for _, node, _ in EDGE_NODES]
    time, columns = measure.read_table(c["dir"] / "weight_waves.txt", names)
    waves = dict(zip(names, columns))
    level = c["vdd"] / 2
    rises_in = measure.crossings(time, waves["v(ref_in)"], level, "rise")
    rises_out = measure.crossings(time, waves["v(ckd)"], level, "rise")
    delays = code_delays(rises_in, rises_out, WEIGHT_CODES)
    base, weights = bit_weights(delays)
    table = table_delays(base, weights)
    lsb, inl = inl_table(table)
    result = {"base": base, "weights": weights, "lsb": lsb, "inl": inl,
              "superposition": superposition_error(delays, table)}

    # the full-scale edge, whose slopes the noise estimate uses
    edge = len(WEIGHT_CODES)
    window = (time >= rises_in[edge] - 0.2e-9) & (time <= rises_out[edge] + 0.3e-9)
    result["edge"] = {node: (time[window], waves[f"v({node})"][window]) for _, node, _ in EDGE_NODES}
    return result, cpu


# Edge jitter from .noise

def bias_levels(vdd, direction, shares=SWING_POINTS):
    shares = np.asarray(shares, dtype=float)
    return vdd * (1 - shares) if direction == "fall" else vdd * shares


def read_guesses(path):
    """Node voltages from a wrnodev file, by node name."""
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"no operating point to start from: {error}") from None
    for line in lines:
        match = re.match(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise MeasurementError(f"{path} holds no node voltages")
    return values


def held_guesses(after, before, index, level, vdd):
    """Starting guess with edge node `index` held at `level`.

    The nodes ahead of it still sit where they were before the edge, and so does every
    other node that moves with the edge, since all of those lie past CKD. The reference
    input and its driver keep their values after the edge.
    """
    guesses = dict(after)
    order = {node.lower(): position for position, (_, node, _) in enumerate(EDGE_NODES)}
    for name, value in before.items():
        position = order.get(name)
        if position is not None:
            if position > index:
                guesses[name] = value
        elif not name.startswith("ref_") and abs(value - after.get(name, value)) > vdd / 4:
            guesses[name] = value
    guesses[EDGE_NODES[index][1].lower()] = level
    return nodeset_lines(guesses)


def nodeset_lines(guesses):
    """Starting guesses for the operating point; ngspice's op ignores .ic lines."""
    return "".join(f".nodeset v({name}) = {value:.9g}\n" for name, value in sorted(guesses.items()))


def noise_deck(c, after_edge, guesses, hold=None):
    """Refbuf and DTC at full scale with the reference input settled high (after the edge) or low.

    With `hold`, one edge node gets a current of HOLD_GAIN times its distance from a
    target, fed back through a noiseless 1e12 s low-pass. That sets the node's operating
    point and is open at every noise frequency, so the node keeps its own impedance.
    """
    state = "after" if after_edge else "before"
    deck = loop.preamble(c, f"hemclock refbuf and DTC noise {state} the edge at {c['name']}", parents=(),
                         kit=("sg13g2_inv_1", "sg13g2_inv_4"))
    # KLU breaks .noise, so these decks use the sparse solver
    deck = deck.replace(loop.OPTIONS, PRECISE_OPTIONS + "\n.option sparse")
    deck += f"v_ref_src ref_drive 0 dc {0 if after_edge else c['vdd']} ac 1\n"
    deck += "x_ref_drive ref_in ref_drive vbench 0 sg13g2_inv_4\n"
    deck += loop.static_bits(loop.bits("dtc", DTC_BITS), loop.code_bits(NOISE_CODE, DTC_BITS), c["vdd"])
    deck += loop.static_bits(["fb"], [0], c["vdd"])
    deck += path_instances()
    if hold is not None:
        node = EDGE_NODES[hold][1]
        deck += ("v_target target 0 dc 0\n"
                 f"r_sense {node} sense 1e12 noisy=0\nc_sense sense 0 1\n"
                 f"g_hold 0 {node} target sense {HOLD_GAIN}\n")
    deck += guesses
    return deck


def noise_control(c, after_edge, hold=None):
    """One .noise at every bias point of the held node, or at rest on every edge node."""
    lines = [".control", "set num_threads=1", "option numdgt=12"]
    runs = []
    if after_edge:
        index, node, direction = hold, EDGE_NODES[hold][1], EDGE_NODES[hold][2]
        for point, level in enumerate(bias_levels(c["vdd"], direction)):
            name = f"noise_after_{index}_{point}.txt"
            lines += [f"alter v_target dc = {level:.6f}", "op", f'echo "held {index} {point} = $&v({node})"',
                      f"noise v({node}) v_ref_src {NOISE_SWEEP}",
                      f"wrdata {name} noise{2 * point + 1}.onoise_spectrum"]
            runs.append((index, point, level, name))
    else:
        for index, (_, node, _) in enumerate(EDGE_NODES):
            name = f"noise_before_{index}.txt"
            lines += [f"noise v({node}) v_ref_src {NOISE_SWEEP}", f"wrdata {name} noise{2 * index + 1}.onoise_spectrum"]
            runs.append((index, 0, None, name))
    lines += ["echo hemclock_done", ".endc", ".end"]
    return "\n".join(lines) + "\n", runs


def read_spectrum(path):
    """Frequency and output noise density in V^2/Hz from a wrdata file of onoise_spectrum."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 8:
        raise MeasurementError(f"{path}: not a noise spectrum")
    frequency, density = data[:, 0], data[:, 1] ** 2
    if not (np.all(np.isfinite(data)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise MeasurementError(f"{path}: frequencies or densities are not finite and rising")
    return frequency, density


def spectrum_fit(frequency, density):
    """Fit S(f) = A (1 + fc / f) / (1 + (f / fp)^2) to an output noise spectrum.

    Returns A (V^2/Hz), the flicker corner fc and the pole fp (Hz), and the rms error of
    the fit in decades.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 8:
        raise MeasurementError("a noise spectrum needs eight points or more")
    if not (np.all(np.isfinite(density)) and np.all(density > 0) and np.all(frequency > 0)):
        raise MeasurementError("a noise spectrum holds a value that is not a positive number")
    logs = np.log10(density)
    corners = np.concatenate([[0.0], np.logspace(0, 12, 121)])
    poles = np.logspace(3, 12, 181)
    pole_shape = np.log10(1 + (frequency[None, :] / poles[:, None]) ** 2)
    best = None
    for corner in corners:
        shape = np.log10(1 + corner / frequency)[None, :] - pole_shape
        offset = np.mean(logs[None, :] - shape, axis=1)
        error = np.sqrt(np.mean((logs[None, :] - shape - offset[:, None]) ** 2, axis=1))
        pick = int(np.argmin(error))
        if best is None or error[pick] < best[0]:
            best = (error[pick], 10 ** offset[pick], corner, poles[pick])
    error, level, corner, pole = best
    return float(level), float(corner), float(pole), float(error)


def node_noise(frequency, density):
    """White noise current over capacitance squared (V^2/s^2/Hz), node time constant, and flicker corner.

    Far above its pole a loaded node shows the thermal noise of its capacitor's series
    resistance, which the next stage can't follow. The fit therefore starts below 10 GHz
    and is then repeated up to three times the pole that it found.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    for top in (FIRST_FIT_TOP, None):
        if top is None:
            top = 3 * pole
        band = frequency <= top
        if np.count_nonzero(band) < 8:
            band = np.arange(frequency.size) < 8
        level, corner, pole, error = spectrum_fit(frequency[band], density[band])
    if error > FIT_LIMIT:
        raise MeasurementError(f"a noise spectrum does not fit one pole and a flicker corner ({error:.2f} decades)")
    tau = 1 / (2 * math.pi * pole)
    return level / tau ** 2, tau, corner


def edge_times(time, value, levels, vdd, direction):
    """Times at which one edge of a node passes each level and mid-rail, and its slope (V/s) at mid-rail."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    crossing = measure.crossings(time, value, vdd / 2, direction)
    if crossing.size != 1:
        raise MeasurementError(f"the edge crosses mid-rail {crossing.size} times")
    times = []
    for level in levels:
        found = measure.crossings(time, value, level, direction)
        found = found[found <= crossing[0]]
        if found.size == 0:
            raise MeasurementError(f"the edge never passes {level:.3f} V before mid-rail")
        times.append(found[-1])
    near = (np.abs(value - vdd / 2) < 0.05 * vdd) & (np.abs(time - crossing[0]) < 0.5e-9)
    if np.count_nonzero(near) >= 3:
        slope = np.polyfit(time[near], value[near], 1)[0]
    else:
        slope = np.interp(crossing[0], 0.5 * (time[1:] + time[:-1]), np.diff(value) / np.diff(time))
    if not slope * (1 if direction == "rise" else -1) > 0:
        raise MeasurementError("the edge's slope at mid-rail has the wrong sign")
    return np.append(times, crossing[0]), abs(slope)


def accumulate(times, rates, taus, flicker_rates, start_variance, substeps=40):
    """Noise variance and flicker amplitude on a node from the first bias point to the last.

    Between bias points the node follows dv/dt = -v/tau + i/C. White noise adds rate/2
    to the variance each second, and the flicker amplitude is driven coherently by
    sqrt(flicker_rate), both with log-linear coefficients between points.
    """
    times = np.asarray(times, dtype=float)
    if times.size < 2 or np.any(np.diff(times) < 0):
        raise MeasurementError("bias points must follow the edge in time")
    arrays = [np.asarray(values, dtype=float) for values in (rates, taus, flicker_rates)]
    if not all(np.all(np.isfinite(values)) and np.all(values > 0) for values in arrays):
        raise MeasurementError("noise rates and time constants must be positive")
    logs = [np.log(values) for values in arrays]
    variance, amplitude = float(start_variance), 0.0
    for segment in range(times.size - 1):
        span = times[segment + 1] - times[segment]
        for step in range(substeps):
            share = (step + 0.5) / substeps
            rate, tau, flicker = (math.exp(values[segment] + share * (values[segment + 1] - values[segment]))
                                  for values in logs)
            h = span / substeps
            decay = math.exp(-h / tau)
            variance = variance * decay ** 2 + rate * tau / 4 * (1 - decay ** 2)
            amplitude = amplitude * decay + math.sqrt(flicker) * tau * (1 - decay)
    return variance, amplitude


def edge_jitter(edge, spectra_after, spectra_before, vdd):
    """White jitter (s rms) and flicker coefficient (s^2, timing PSD times f) of each edge node."""
    result = []
    for index, (block, node, direction) in enumerate(EDGE_NODES):
        time, value = edge[node]
        levels = bias_levels(vdd, direction)
        times, slope = edge_times(time, value, levels, vdd, direction)
        rates, taus, flickers = [], [], []
        for point in range(len(levels)):
            rate, tau, corner = node_noise(*spectra_after[(index, point)])
            rates.append(rate)
            taus.append(tau)
            flickers.append(max(rate * corner, 1e-30))
        # the last bias point holds on to the crossing
        rates.append(rates[-1])
        taus.append(taus[-1])
        flickers.append(flickers[-1])
        frequency, density = spectra_before[index]
        start = float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency)))
        variance, amplitude = accumulate(times, rates, taus, flickers, start)
        result.append({"block": block, "node": node, "white_s": math.sqrt(variance) / slope,
                       "flicker_s2": (amplitude / slope) ** 2, "slope": slope})
    return result


def jitter_summary(nodes, reference_rate=1 / T_REF):
    """White jitter an edge (s rms) and flicker corner (Hz) of the refbuf and of the DTC.

    The corner is where the flicker part of the timing noise meets the white part, which
    sampled at the reference rate has a one-sided density of 2 sigma^2 / f_ref.
    """
    white = {"refbuf": 0.0, "dtc": 0.0}
    flicker = {"refbuf": 0.0, "dtc": 0.0}
    for item in nodes:
        if item["block"] not in white or not (math.isfinite(item["white_s"]) and math.isfinite(item["flicker_s2"])):
            raise MeasurementError(f"node {item.get('node')} has no finite jitter")
        white[item["block"]] += item["white_s"] ** 2
        flicker[item["block"]] += item["flicker_s2"]
    if not (white["dtc"] > 0 and white["refbuf"] > 0):
        raise MeasurementError("the refbuf or the DTC shows no noise")
    return {block: (math.sqrt(white[block]), flicker[block] * reference_rate / (2 * white[block]))
            for block in white}


def measure_edge_noise(c, edge):
    cpu = 0.0
    after = read_guesses(c["dir"] / "after_edge.ic")
    before = read_guesses(c["dir"] / "before_edge.ic")
    spectra_after, spectra_before = {}, {}

    at_rest = nodeset_lines(before)
    control, runs = noise_control(c, False)
    _, spent = spice_run.run_deck(c["dir"], "edge_noise_before", noise_deck(c, False, at_rest) + control, minutes=10)
    cpu += spent
    for index, _, _, name in runs:
        spectra_before[index] = read_spectrum(c["dir"] / name)

    for index, (_, node, direction) in enumerate(EDGE_NODES):
        middle = float(np.median(bias_levels(c["vdd"], direction)))
        guesses = held_guesses(after, before, index, middle, c["vdd"])
        control, runs = noise_control(c, True, index)
        output, spent = spice_run.run_deck(c["dir"], f"edge_noise_{index}", noise_deck(c, True, guesses, index) + control,
                                           minutes=10)
        cpu += spent
        for _, point, level, name in runs:
            reached = held_value(output, index, point)
            if reached is None or abs(reached - level) > 0.01 * c["vdd"]:
                raise MeasurementError(f"{node} held at {reached} V, not {level:.3f} V")
            spectra_after[(index, point)] = read_spectrum(c["dir"] / name)
    return edge_jitter(edge, spectra_after, spectra_before, c["vdd"]), cpu


def held_value(output, index, point):
    """Node voltage that a hold reached, as the noise deck printed it."""
    prefix = f"held {index} {point} = "
    for line in output.splitlines():
        if line.startswith(prefix):
            try:
                return float(line[len(prefix):])
            except ValueError:
                return None
    return None


# BBPD

def bisect_threshold(decide, low, high, steps):
    """Skew where `decide` turns from late (0) to early (1), by bisection between low and high."""
    if not low < high:
        raise MeasurementError("the bisection needs low below high")
    if decide(low) != 0 or decide(high) != 1:
        raise MeasurementError("the detector does not turn from late to early inside the bisection span")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        sign = decide(middle)
        if sign not in (0, 1):
            raise MeasurementError(f"the detector gave {sign!r}, not a sign")
        if sign:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def regeneration_fit(skews, delays):
    """Fit delay = t0 - tau ln|skew| to resolution times; returns t0 and tau."""
    skews = np.abs(np.asarray(skews, dtype=float))
    delays = np.asarray(delays, dtype=float)
    if skews.shape != delays.shape or skews.size < 3 or np.unique(skews).size < 2:
        raise MeasurementError("need resolution times at two skews or more")
    if not (np.all(np.isfinite(delays)) and np.all(skews > 0)):
        raise MeasurementError("every decision must resolve at a skew off the threshold")
    slope, t0 = np.polyfit(np.log(skews), delays, 1)
    tau = -slope
    if not tau > 0:
        raise MeasurementError(f"decisions do not slow down near the threshold (tau {tau:.3g} s)")
    return float(t0), float(tau)


def metastable_window(t0, tau, available):
    """Skew range around the threshold whose decision is still unresolved after `available` seconds."""
    return 2 * math.exp(-(available - t0) / tau)


class Detector:
    """The bbpd cell through the bbpd bench's own deck: kit drivers, wire loads and an inverter load."""

    def __init__(self, c):
        self.c = c
        self.runs = 0

    def decide(self, skew):
        self.runs += 1
        signs = bbpd.sweep(self.c["dir"], f"bbpd_bisect{self.runs}", self.c["header"], self.c["netlist"],
                           np.array([skew]), self.c["vdd"])
        return int(signs[0])

    def resolution(self, threshold, skews=RESOLVE_SKEWS):
        """Sign and CKD-to-early delay at the reference period, either side of the threshold."""
        steps = np.array([sign * skew for skew in skews for sign in (1, -1)])
        count = steps.size + 1
        ckd = jitter.edge_times(T_REF, count, 0.0, start=T_REF)
        # a late warm-up cycle, so that early toggles on every cycle that follows
        offsets = np.concatenate([[threshold - 20e-12], threshold + steps])
        fb = ckd - offsets
        time, ckd_wave, fb_wave, early, _ = bbpd.run_ngspice(self.c["dir"], "bbpd_resolve", self.c["header"],
                                                             self.c["netlist"], ckd, fb, T_REF, self.c["vdd"])
        ckd_pins, fb_pins, signs, delay = bbpd.cycle_signs(time, ckd_wave, fb_wave, early, self.c["vdd"], count, T_REF)
        expected = (steps > 0).astype(int)
        if not np.array_equal(signs[1:], expected):
            raise MeasurementError(f"signs {signs[1:].tolist()} do not follow the skews {expected.tolist()}")
        shift = float(np.mean((ckd_pins - ckd) - (fb_pins - fb)))
        return steps, delay[1:], shift


def bbpd_noise_deck(c, level):
    """The bbpd cell evaluating (CKD high), FB's driver input held where fb_d meets fb_n."""
    deck = f"hemclock BBPD noise at {c['name']}\n.include {c['header']}\n.include {c['netlist']}\n"
    deck += spice_run.kit_subcircuits(["sg13g2_inv_1"], c["netlist"].read_text())
    deck += "\n.option sparse\nvdd_dut vdd_dut 0 {vdd}\nvdd_drive vdd_drive 0 {vdd}\n"
    deck += f"v_fb_src fb_source 0 dc {level} ac 1\nv_ckd_src ckd_source 0 dc 0\n"
    deck += ("xdrive_ckd ckd ckd_source vdd_drive 0 sg13g2_inv_1\nxdrive_fb fb fb_source vdd_drive 0 sg13g2_inv_1\n"
             "c_wire_ckd ckd 0 5f\nc_wire_fb fb 0 5f\nxdut ckd fb early vdd_dut 0 bbpd\n"
             "xload early_load early vdd_drive 0 sg13g2_inv_1\n")
    return deck


def balance_level(levels, difference):
    """Driver input level where fb_d - fb_n changes sign, by linear interpolation."""
    levels = np.asarray(levels, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if levels.shape != difference.shape or levels.size < 2:
        raise MeasurementError("need a DC sweep of two points or more")
    changes = np.nonzero(np.diff(np.sign(difference)) != 0)[0]
    if changes.size != 1:
        raise MeasurementError(f"fb_d and fb_n cross {changes.size} times in the sweep")
    index = changes[0]
    share = difference[index] / (difference[index] - difference[index + 1])
    return float(levels[index] + share * (levels[index + 1] - levels[index]))


def band_rms(frequency, density, top):
    """rms of an input noise density (V/sqrt(Hz)) integrated up to `top`."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    inside = frequency <= top
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(power)):
        raise MeasurementError("the input noise spectrum does not reach into the band")
    f, p = frequency[inside], power[inside]
    return math.sqrt(float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(f))))


def measure_bbpd_noise(c, tau):
    """Input-referred rms noise of the detector, in s at FB's driver input.

    The bias point has CKD high and FB's driver input where the two input gates meet. The
    noise between the input pair's drains is referred to the driver input there, integrated
    up to 1/(2 tau) (a sampler that decides within its regeneration time), and turned into
    time by the driver input's ramp in the bbpd bench.
    """
    cpu = 0.0
    low, high, step = 0.0, c["vdd"], 2e-3
    # the FB chain has the gain of four inverters, so a second sweep closes in on the balance
    for name in ("bbpd_balance", "bbpd_balance_fine"):
        sweep = bbpd_noise_deck(c, 0.0) + f"""
.control
set num_threads=1
dc v_fb_src {low:.9f} {high:.9f} {step:.3g}
wrdata {name}.txt v(xdut.fb_d) - v(xdut.fb_n)
echo hemclock_done
.endc
.end
"""
        _, spent = spice_run.run_deck(c["dir"], name, sweep, minutes=5)
        cpu += spent
        levels, (difference,) = measure.read_wrdata(c["dir"] / f"{name}.txt", 1)
        level = balance_level(levels, difference)
        low, high, step = level - 2e-3, level + 2e-3, 2e-6
    noise = bbpd_noise_deck(c, level) + f"""
.control
set num_threads=1
op
let unbalance = v(xdut.fb_d) - v(xdut.fb_n)
echo "unbalance = $&unbalance"
noise v(xdut.x_fb, xdut.x_ref) v_fb_src {NOISE_SWEEP}
wrdata bbpd_input_noise.txt noise1.inoise_spectrum
echo hemclock_done
.endc
.end
"""
    output, spent = spice_run.run_deck(c["dir"], "bbpd_noise", noise, minutes=5)
    cpu += spent
    unbalance = spice_run.printed_values(output).get("unbalance")
    if unbalance is None or abs(unbalance) > 0.1 * c["vdd"]:
        raise MeasurementError(f"the detector's inputs are not balanced at the noise bias point ({unbalance} V)")
    frequency, density = read_spectrum(c["dir"] / "bbpd_input_noise.txt")
    volts = band_rms(frequency, np.sqrt(density), 1 / (2 * tau))
    slope = c["vdd"] / bbpd.SOURCE_RAMP
    return volts / slope, level, cpu


def measure_bbpd(c):
    started = os_cpu()
    detector = Detector(c)
    threshold = bisect_threshold(detector.decide, -BISECTION_SPAN, BISECTION_SPAN, BISECTION_STEPS)
    steps, delays, shift = detector.resolution(threshold)
    t0, tau = regeneration_fit(steps, delays)
    sigma, level, _ = measure_bbpd_noise(c, tau)
    return {
        "offset_s": threshold + shift,
        "sigma_s": sigma,
        "regeneration_s": tau,
        "metastable_s": metastable_window(t0, tau, T_REF / 2),
        "resolve_s": float(np.max(delays)),
        "balance_v": level,
        "bisection_runs": detector.runs,
    }, os_cpu() - started


def os_cpu():
    times = os.times()
    return times.children_user + times.children_system
