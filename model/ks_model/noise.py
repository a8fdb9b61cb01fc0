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
    """Rows of a CSV with # comments, as dicts of floats except the text columns."""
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
    """Per-source rms edge jitter of the slave path, in ps, from benches/lib/noise.tcl."""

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
    """Times at which values cross level in one direction, by linear interpolation."""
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
    """Integrals of the impulse sensitivity and of its square over the kick offsets.

    Returns (s/C times s, (s/C)^2 times s). The sensitivity must have fallen at both
    ends of the offsets, or the window missed part of the transition.
    """
    order = np.argsort(offsets_ps)
    tau = np.asarray(offsets_ps, float)[order] * 1e-12
    gamma = np.asarray(shifts_fs, float)[order] * 1e-15 / (charge_ac * 1e-18)
    if len(tau) < 3:
        raise NoiseError("at least three kicks a node are needed")
    peak = np.max(np.abs(gamma))
    if peak == 0:
        raise NoiseError("no kick moved the output edge")
    if max(abs(gamma[0]), abs(gamma[-1])) > 0.5 * peak:
        raise NoiseError("the kicks do not span the transition: the sensitivity is still "
                         f"{max(abs(gamma[0]), abs(gamma[-1])) / peak:.0%} of its peak at an end")
    return float(np.trapezoid(gamma, tau)), float(np.trapezoid(gamma ** 2, tau))


def band_split(frequencies, psd, band=BAND_HZ):
    """White level and flicker power in the band, by a fit of a + b/f to a one-sided PSD in A^2/Hz."""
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


def node_jitter(isf, isf_squared, white, flicker_power):
    """Edge jitter in ps of one node: white noise per edge, flicker as a slow current."""
    thermal = math.sqrt(white / 2 * isf_squared)
    flicker = abs(isf) * math.sqrt(flicker_power)
    return thermal * 1e12, flicker * 1e12
