import csv
import math

import numpy as np

from .plant import Sensitivity

BAND_HZ = (10e3, 1.6e9)
BLOCKS = ("inbuf", "segment", "outbuf")


class NoiseError(ValueError):
    pass


def comment_corner(path):
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") and "corner " in line:
                return line.split("corner ", 1)[1].split(",")[0].strip()
    return ""


def data_rows(path, header):
    rows = []
    with open(path, newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    if not lines:
        raise NoiseError(f"{path}: empty")
    reader = csv.reader(lines)
    names = [name.strip() for name in next(reader)]
    if names != header:
        raise NoiseError(f"{path}: header {','.join(header)} expected, not {','.join(names)}")
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(header):
            raise NoiseError(f"{path}: row {number} has {len(fields)} fields, not {len(header)}")
        rows.append(dict(zip(header, (field.strip() for field in fields))))
    return rows


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"{where}: {text!r} is not finite")
    return value


class Estimate:
    HEADER = ["block", "node", "thermal_ps", "flicker_ps"]

    def __init__(self, rows, corner="", source=""):
        self.rows = rows
        self.corner = corner
        self.source = source
        for block in BLOCKS:
            if not any(row["block"] == block for row in rows):
                raise NoiseError(f"{source}: no source in block {block}")

    def block_rms(self):
        return {block: math.sqrt(sum(row["thermal_ps"] ** 2 + row["flicker_ps"] ** 2
                                     for row in self.rows if row["block"] == block))
                for block in BLOCKS}

    def decision_rms(self):
        # four master segments, and the input buffer on both detector inputs
        blocks = self.block_rms()
        return math.sqrt(4 * blocks["segment"] ** 2 + 2 * blocks["inbuf"] ** 2)

    def jitter(self, wander_ps=0.0):
        return math.sqrt(sum(value ** 2 for value in self.block_rms().values()) + wander_ps ** 2)

    def sources(self):
        return {(block, kind): math.sqrt(sum(row[f"{kind}_ps"] ** 2 for row in self.rows if row["block"] == block))
                for block in BLOCKS for kind in ("thermal", "flicker")}


# Single-sideband phase noise L(f) in 1/Hz of a jitter given in ps rms over the band.
# Thermal jitter is white from edge to edge, so it is spread evenly over the band up
# to the Nyquist rate of the edges; flicker falls as 1/f. Either way the band's
# integral, 2 * integral of L over (2 pi f0)^2, gives back the jitter.
def ssb_phase_noise(frequencies, jitter_ps, kind, rate_hz, band=BAND_HZ):
    frequencies = np.asarray(frequencies, float)
    if np.any(frequencies < band[0] * (1 - 1e-9)) or np.any(frequencies > band[1] * (1 + 1e-9)):
        raise NoiseError(f"phase noise is given from {band[0]:g} to {band[1]:g} Hz only")
    variance = (jitter_ps * 1e-12) ** 2
    if kind == "thermal":
        density = np.full_like(frequencies, variance / (band[1] - band[0]))
    elif kind == "flicker":
        density = variance / (frequencies * math.log(band[1] / band[0]))
    else:
        raise NoiseError(f"unknown kind of noise {kind!r}")
    return (2 * math.pi * rate_hz) ** 2 * density / 2


def integrated_jitter_ps(frequencies, phase_noise, rate_hz):
    frequencies = np.asarray(frequencies, float)
    phase_noise = np.asarray(phase_noise, float)
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise NoiseError("frequencies must rise, with at least two points")
    return math.sqrt(2 * float(np.trapezoid(phase_noise, frequencies))) / (2 * math.pi * rate_hz) * 1e12


def read(path):
    rows = []
    for row in data_rows(path, Estimate.HEADER):
        where = f"{path}: {row['block']},{row['node']}"
        if row["block"] not in BLOCKS:
            raise NoiseError(f"{where}: unknown block")
        rows.append({"block": row["block"], "node": row["node"],
                     "thermal_ps": number(row["thermal_ps"], where),
                     "flicker_ps": number(row["flicker_ps"], where)})
    return Estimate(rows, comment_corner(path), str(path))


def write(rows, path, corner):
    with open(path, "w") as handle:
        handle.write(f"# kiel-strobe noise estimate, corner {corner}, from simulated "
                     "sensitivities and device noise (estimate, schematic)\n")
        handle.write(",".join(Estimate.HEADER) + "\n")
        for row in rows:
            handle.write(f"{row['block']},{row['node']},{row['thermal_ps']:.5f},{row['flicker_ps']:.5f}\n")


SENSITIVITY_HEADER = ["coarse", "step", "loads", "half", "low_ps", "nominal_ps", "high_ps", "supply_step_mv"]


def read_sensitivity(path):
    delays, slopes = [], []
    for row in data_rows(path, SENSITIVITY_HEADER):
        where = f"{path}: code {row['coarse']} {row['step']} {row['loads']} {row['half']}"
        low, nominal, high, step = (number(row[name], where) for name in SENSITIVITY_HEADER[4:])
        if step <= 0 or min(low, nominal, high) <= 0:
            raise NoiseError(f"{where}: delays and the supply step must be positive")
        if not high < nominal < low:
            raise NoiseError(f"{where}: the delay does not fall as the supply rises")
        delays.append(nominal)
        slopes.append((high - low) / (2 * step))
    if not delays:
        raise NoiseError(f"{path}: no codes")
    return Sensitivity(delays, slopes, comment_corner(path), str(path))


def crossings(time, values, level, rising=True):
    values = np.asarray(values, float) - level
    time = np.asarray(time, float)
    before, after = values[:-1], values[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def isf_integrals(offsets_ps, shifts_fs, charge_ac):
    order = np.argsort(offsets_ps)
    tau = np.asarray(offsets_ps, float)[order] * 1e-12
    gamma = np.asarray(shifts_fs, float)[order] * 1e-15 / (charge_ac * 1e-18)
    if len(tau) < 3:
        raise NoiseError("at least three kicks a node are needed")
    # a sensitivity still high at an end means the offsets missed part of the transition
    peak = np.max(np.abs(gamma))
    if peak == 0:
        raise NoiseError("no kick moved the output edge")
    if max(abs(gamma[0]), abs(gamma[-1])) > 0.35 * peak:
        raise NoiseError("the kicks do not span the transition: the sensitivity is still "
                         f"{max(abs(gamma[0]), abs(gamma[-1])) / peak:.0%} of its peak at an end")
    return float(np.trapezoid(gamma, tau)), float(np.trapezoid(gamma ** 2, tau))


def band_split(frequencies, psd, band=BAND_HZ):
    frequencies = np.asarray(frequencies, float)
    psd = np.asarray(psd, float)
    if frequencies[0] > band[0] or frequencies[-1] < band[1]:
        raise NoiseError(f"the noise spectrum does not cover {band[0]:g} to {band[1]:g} Hz")
    if np.any(psd <= 0):
        raise NoiseError("the noise spectrum has a point at or below zero")

    # relative error, so the white floor and the flicker end weigh alike
    basis = np.column_stack([1 / psd, 1 / (frequencies * psd)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(psd), rcond=None)
    if white <= 0:
        raise NoiseError("the noise spectrum has no white floor")
    return float(white), float(max(flicker, 0.0) * math.log(band[1] / band[0]))


# white noise is independent from edge to edge; flicker moves an edge as a slow current
def node_jitter(isf, isf_squared, white, flicker_power):
    thermal = math.sqrt(white / 2 * isf_squared)
    flicker = abs(isf) * math.sqrt(flicker_power)
    return thermal * 1e12, flicker * 1e12


def read_wrdata(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path}: unparsed waveform: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise NoiseError(f"{path}: {2 * count} columns expected, found {data.shape[1]} in {data.shape[0]} rows")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def cycle_delays(time, inputs, outputs, vdd, after, count, period):
    starts = crossings(time, inputs, vdd / 2, True)
    ends = crossings(time, outputs, vdd / 2, True)
    starts = starts[starts > after]
    if starts.size < count + 1:
        raise NoiseError(f"{starts.size} input edges after {after * 1e9:.3f} ns, not {count + 1}")
    delays = []
    for start in starts[1:count + 1]:
        out = ends[(ends > start) & (ends < start + period)]
        if out.size != 1:
            raise NoiseError(f"{out.size} output edges in the period after {start * 1e9:.3f} ns")
        delays.append((out[0] - start) * 1e12)
    return delays


def edge_times(time, values, vdd, after, before, rising=None):
    chosen = None
    for direction in ((True, False) if rising is None else (rising,)):
        found = crossings(time, values, vdd / 2, direction)
        found = found[(found > after) & (found < before)]
        if found.size and (chosen is None or found[0] < chosen[0]):
            chosen = (found[0], direction)
    if chosen is None:
        return None
    middle, direction = chosen
    low = crossings(time, values, 0.2 * vdd, direction)
    high = crossings(time, values, 0.8 * vdd, direction)
    window = (middle - 50e-12, middle + 50e-12)
    low = low[(low > window[0]) & (low < window[1])]
    high = high[(high > window[0]) & (high < window[1])]
    if not (low.size and high.size):
        return None
    start, end = (low, high) if direction else (high, low)
    return middle, float(np.min(np.abs(end[:, None] - start[None, :]))), direction


KICK_OFFSETS = (-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0)
KICK_WIDTH = 1e-12
REFERENCE_CYCLES = 2
SETTLED_S = 1e-15


# The kick run starts before the probe's cycle, so every node must cross half supply
# in each earlier cycle as it does there, or the kicks miss their offsets.
def check_settled(probe_time, probe_columns, names, vdd, period, edge, earlier):
    worst = 0.0
    for name, values in zip(names, probe_columns):
        found = edge_times(probe_time, values, vdd, edge, edge + 0.75 * period)
        if found is None:
            raise NoiseError(f"node {name} does not switch after the input edge at {edge * 1e9:.3f} ns")
        for start in earlier:
            early = edge_times(probe_time, values, vdd, start, start + 0.75 * period)
            if early is None or abs((early[0] - start) - (found[0] - edge)) > SETTLED_S:
                raise NoiseError(f"node {name} is not settled after the input edge at {start * 1e9:.3f} ns, "
                                 "where the kick run takes its cycles")
            worst = max(worst, abs((early[0] - start) - (found[0] - edge)))
    return worst


# node of a copy of the path: copy 0 is the path itself, copy k the one whose
# instances and nets carry the suffix _k<k>
def copy_node(name, copy):
    if copy == 0:
        return name
    first, dot, rest = name.partition(".")
    return f"{first}_k{copy}{dot}{rest}"


# Every kick gets a cycle of its own in one of the kicked copies; the copies take
# the kicks in turn, so a cycle holds up to one kick a copy.
# The quiet cycles start at first_cycle and the kicks at kick_cycle, by default right
# after them. A quiet cycle only compares copies that see the same, so it may fall
# before the path has settled, where a kick may not.
def plan_kicks(probe_time, probe_columns, names, vdd, period, edge, first_cycle, charge_ac, copies=1,
               kick_cycle=None):
    if copies < 1:
        raise NoiseError(f"{copies} kicked copies; at least one is needed")
    if kick_cycle is None:
        kick_cycle = first_cycle + REFERENCE_CYCLES
    if kick_cycle < first_cycle + REFERENCE_CYCLES:
        raise NoiseError(f"kicks from cycle {kick_cycle} would fall in the quiet cycles from {first_cycle}")
    plan = [{"cycle": first_cycle + k, "copy": 0, "node": "", "offset_ps": 0.0, "time": 0.0, "charge_ac": 0.0}
            for k in range(REFERENCE_CYCLES)]
    count = 0
    for name, values in zip(names, probe_columns):
        found = edge_times(probe_time, values, vdd, edge, edge + 0.75 * period)
        if found is None:
            raise NoiseError(f"node {name} does not switch after the input edge at {edge * 1e9:.3f} ns")
        middle, transition, _ = found
        for offset in KICK_OFFSETS:
            plan.append({"cycle": kick_cycle + count // copies, "copy": count % copies,
                         "node": name, "offset_ps": offset * transition * 1e12,
                         "time": middle - edge + offset * transition, "charge_ac": charge_ac})
            count += 1
    return plan


def kick_lines(plan, edge_of_cycle):
    lines = []
    for index, kick in enumerate(plan):
        if not kick["node"]:
            continue
        peak = 2 * kick["charge_ac"] * 1e-18 / KICK_WIDTH
        start = edge_of_cycle(kick["cycle"]) + kick["time"] - KICK_WIDTH / 2

        # ngspice sets a pwl corner as a breakpoint only once the corner before it was hit,
        # so one source with many kicks lost some of them; a source a kick keeps each
        points = [(0.0, 0.0), (start, 0.0), (start + KICK_WIDTH / 2, peak), (start + KICK_WIDTH, 0.0)]
        text = " ".join(f"{t:.9e} {value:.6e}" for t, value in points)
        lines.append(f"ikick{index} 0 {copy_node(kick['node'], kick['copy'])} pwl({text})")
    return lines


# shifts of the strobe of each kicked copy against the reference copy; outputs holds
# the strobe of every kicked copy, copy 0 first
def kick_shifts(time, source, outputs, reference, vdd, plan, edge_of_cycle, period):
    source_edges = crossings(time, source, vdd / 2, True)
    output_edges = [crossings(time, output, vdd / 2, True) for output in outputs]
    reference_edges = crossings(time, reference, vdd / 2, True)
    for kick in plan:
        if not 0 <= kick["copy"] < len(outputs):
            raise NoiseError(f"the plan kicks copy {kick['copy']}, but the run has {len(outputs)} kicked copies")

    def difference(cycle, copy):
        edge = edge_of_cycle(cycle)
        near = source_edges[np.abs(source_edges - edge) < 0.25 * period]
        if near.size != 1:
            raise NoiseError(f"cycle {cycle}: {near.size} input edges near {edge * 1e9:.3f} ns")
        found = []
        for edges in (output_edges[copy], reference_edges):
            out = edges[(edges > near[0]) & (edges < near[0] + period)]
            if out.size != 1:
                raise NoiseError(f"cycle {cycle}: {out.size} output edges in one period")
            found.append(out[0])
        return found[0] - found[1]

    for kick in plan:
        if kick["node"]:
            peak = edge_of_cycle(kick["cycle"]) + kick["time"]
            if np.min(np.abs(time - peak)) > 0.05 * KICK_WIDTH:
                raise NoiseError(f"the kick on {kick['node']} at {peak * 1e9:.4f} ns has no time point "
                                 "at its peak, so its charge is unknown")

    # every copy shares every time point, so the integration error of a cycle whose
    # steps a kick has moved cancels against the reference
    quiet = [kick["cycle"] for kick in plan if not kick["node"]]
    if len(quiet) < 2:
        raise NoiseError("fewer than two cycles without a kick")
    baselines = [float(np.mean([difference(cycle, copy) for cycle in quiet])) for copy in range(len(outputs))]
    shifts = [dict(kick, shift_fs=(difference(kick["cycle"], kick["copy"]) - baselines[kick["copy"]]) * 1e15)
              for kick in plan if kick["node"]]
    return shifts, max(baselines, key=abs) * 1e15


def subckt_devices(text, name):
    devices = []
    inside = False
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            if inside:
                return devices, ports
            continue
        if inside and words[0][0] in "Nn" and len(words) >= 6:
            fins = [word.split("=")[1] for word in words if word.startswith("nfin=")]
            devices.append({"name": words[0], "drain": words[1], "gate": words[2], "source": words[3],
                            "model": words[5], "fins": int(fins[0]) if fins else 1})
    raise NoiseError(f"no subcircuit {name}")


def conducting(device, controls):
    level = controls[device["gate"]]
    return level == (0 if device["model"].startswith("pmos") else 1)


# devices driving node, with those behind conducting series switches in their place,
# through stacks of any depth
def drivers(devices, node, controls, seen=None):
    top = seen is None
    seen = {node} if top else seen
    found = []
    for device in devices:
        if device["drain"] != node and device["source"] != node:
            continue
        other = device["source"] if device["drain"] == node else device["drain"]
        if device["gate"] in controls:
            if conducting(device, controls) and other not in ("vdd", "vss") and other not in seen:
                seen.add(other)
                found.extend(drivers(devices, other, controls, seen))
        elif other in ("vdd", "vss") or not top:
            found.append(device)
    return found


def combine(shifts, nodes, device_psd, texts):
    rows = []
    for node in nodes:
        kicks = [kick for kick in shifts if kick["node"] == node["node"]]
        if not kicks:
            raise NoiseError(f"no kicks on node {node['node']}")
        isf, isf_squared = isf_integrals([kick["offset_ps"] for kick in kicks],
                                         [kick["shift_fs"] for kick in kicks], kicks[0]["charge_ac"])
        devices, _ = subckt_devices(texts[node["file"]], node["subckt"])
        controls = {}
        for pair in node["controls"].split():
            key, value = pair.split("=")
            controls[key] = int(value)
        found = drivers(devices, node["cell_node"], controls)
        if not found:
            raise NoiseError(f"node {node['node']}: no device drives {node['cell_node']} in {node['subckt']}")
        white, flicker = 0.0, 0.0
        for device in found:
            if device["model"] not in device_psd:
                raise NoiseError(f"no noise spectrum of {device['model']}")
            level, power = device_psd[device["model"]]
            white += level * device["fins"]
            flicker += power * device["fins"]
        thermal_ps, flicker_ps = node_jitter(isf, isf_squared, white, flicker)
        rows.append({"block": node["block"], "node": node["node"], "thermal_ps": thermal_ps,
                     "flicker_ps": flicker_ps})
    return rows
