import argparse
import csv
import sys

import numpy as np

from ks_model.tables import X_TOP, TableError, read as read_table, segment_code, split, top_code

QUARTER_AT_3G2_PS = 78.1
RATE_PERIODS_PS = (312.5, 625.0)

# where the calibration edge sits inside a coarse pair, as a fraction of the pair
PAIR_FRACTIONS = (0.02, 0.25, 0.5, 0.75, 0.98)

# Codes measured for the curves at most. Each U adds up to 30 carry codes, so when
# calibration finds many U values, the carries of the worst curves are measured first.
CODE_BUDGET = 110


class LineError(ValueError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LineError(f"{where}: {text!r} is no number") from None
    if not np.isfinite(value):
        raise LineError(f"{where}: {text!r} is no finite number")
    return value


def _rows(path):
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise LineError(f"{path}: {error.strerror}") from None
    with handle:
        lines = [(n, line) for n, line in enumerate(handle, 1) if line.strip() and not line.startswith("#")]
    if not lines:
        raise LineError(f"{path}: no rows")
    header = [field.strip() for field in lines[0][1].split(",")]
    rows = []
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise LineError(f"{path} line {number}: {len(fields)} fields, not {len(header)}")
        rows.append((number, dict(zip(header, fields))))
    return header, rows


def read_measured(path):
    """Measured codes: {(C, x): (rise_ps, fall_ps)}."""
    header, rows = _rows(path)
    if header != ["coarse", "x", "rise_ps", "fall_ps"]:
        raise LineError(f"{path}: header {','.join(header)} is not coarse,x,rise_ps,fall_ps")
    measured = {}
    for number, row in rows:
        where = f"{path} line {number}"
        try:
            code = (int(row["coarse"]), int(row["x"]))
        except ValueError:
            raise LineError(f"{where}: coarse and x must be whole numbers") from None
        raw(*code)
        if code in measured:
            raise LineError(f"{where}: C {code[0]} x {code[1]} appears twice")
        measured[code] = (_number(row["rise_ps"], where), _number(row["fall_ps"], where))
    return measured


def raw(coarse, x):
    try:
        return segment_code(coarse, x)
    except ValueError as error:
        raise LineError(str(error)) from None


class Segment:
    """One segment's rising delay by code: measured where measured, else added up from the
    parts and moved by the residual of the measured codes at the same coarse code, taken
    linearly in x between them. The parts come from another transient than the carries,
    and a code next to a measured one must not step by the difference."""

    def __init__(self, table, measured=None):
        self.table = table
        self.measured = dict(measured or {})
        self._by_raw = {raw(*code): delays[0] for code, delays in self.measured.items()}
        self._residuals = {}
        for (coarse, x), delays in sorted(self.measured.items()):
            self._residuals.setdefault(coarse, ([], [], []))
            self._residuals[coarse][0].append(x)
            self._residuals[coarse][1].append(delays[0] - self.additive(*raw(coarse, x)))
            if self.table.falling:
                self._residuals[coarse][2].append(delays[1] - self.additive_fall(*raw(coarse, x)))

    def additive(self, coarse, step, loads, half):
        return self.table.raw(coarse, step, loads, half)

    def additive_fall(self, coarse, step, loads, half):
        rows = self.table.falling
        try:
            base = rows["fall_coarse", 0]
            delay = rows["fall_coarse", coarse] + rows["fall_step", step] - base + rows["fall_fine", loads] - base
            if half:
                delay += rows["fall_half", 1] - base
        except KeyError as error:
            raise LineError(f"the table has no falling row {error.args[0][0]} {error.args[0][1]}") from None
        return delay

    def residual(self, coarse, x, edge=1):
        if coarse not in self._residuals:
            return 0.0
        xs, values = self._residuals[coarse][0], self._residuals[coarse][edge]
        return float(np.interp(x, xs, values))

    def delay(self, coarse, x):
        code = raw(coarse, x)
        if code in self._by_raw:
            return self._by_raw[code]
        return self.additive(*code) + self.residual(coarse, x)

    def edges(self, coarse, x):
        """(rise, fall, measured) of a code: the measured pair, or both sums of parts moved
        by the residuals of the measured codes at the same coarse code."""
        if (coarse, x) in self.measured:
            rise, fall = self.measured[coarse, x]
            return rise, fall, True
        code = raw(coarse, x)
        return (self.additive(*code) + self.residual(coarse, x),
                self.additive_fall(*code) + self.residual(coarse, x, edge=2), False)

    def delay_raw(self, coarse, step, loads, half):
        if loads == 16:
            if (step, half) != (7, 0):
                raise LineError(f"raw code C {coarse} tap {step} loads 16 half {half} is no code of the line")
            return self.delay(coarse, X_TOP)
        return self.delay(coarse, 32 * step + 2 * loads + half)


def calibrate(segment, period, controller_class, cycles=4096):
    """Run the controller from reset against a still line of four segments; U at calibration's end."""
    controller = controller_class()
    controller.reset()
    for _ in range(cycles):
        late = int(4 * segment.delay_raw(*controller.segment_code()) > period)
        controller.clock(late)
        if controller.cal_fail or controller.calibrated:
            return {"u": int(controller.u), "cal_fail": bool(controller.cal_fail)}
    raise LineError(f"the controller did not end calibration in {cycles} cycles at a period of {period:.2f} ps")


def calibration_periods(segment):
    """Periods that put the edge inside every coarse pair, C1 = 2 to 15, and past C = 15."""
    coarse = [segment.delay(c, 0) for c in range(16)]
    spans = [(c1, coarse[c1 - 1], coarse[c1]) for c1 in range(2, 16)]
    spans.append((16, coarse[15], segment.delay(15, X_TOP)))
    periods = []
    for c1, low, high in spans:
        for fraction in PAIR_FRACTIONS:
            periods.append((c1, fraction, 4 * (low + fraction * (high - low))))
    return periods


def calibrated_radixes(results):
    """U of every calibration that ended without cal_fail; a failed one leaves no calibrated curve."""
    radixes = sorted({r["u"] for r in results if not r["cal_fail"]})
    if not radixes:
        raise LineError("calibration failed at every period")
    return radixes


def calibrations(segment, controller_class):
    results = []
    for c1, fraction, period in calibration_periods(segment):
        result = calibrate(segment, period, controller_class)
        result.update(c1=c1, fraction=fraction, period=period,
                      in_range=RATE_PERIODS_PS[0] <= period <= RATE_PERIODS_PS[1])
        results.append(result)
    return results


def curve(segment, radix):
    """Calibrated code-to-delay curve, L = 0 to the top."""
    top = 15 * radix + X_TOP
    return np.array([segment.delay(*split(linear, radix)) for linear in range(top + 1)])


def carry_codes(radix):
    """Both sides of every coarse carry of a curve, one more code each side."""
    codes = set()
    for c in range(1, 16):
        codes.update({(c - 1, x) for x in (radix - 2, radix - 1) if x >= 0})
        codes.update({(c, 0), (c, 1)})
    return codes


def required_codes(radixes):
    """Codes the curves must take from measurement: every carry of each U, the step carries, the top and a stride."""
    codes = set()
    for radix in radixes:
        codes |= carry_codes(radix)
        for c in (0, 7):
            for k in range(1, 8):
                if 32 * k < radix:
                    codes.update({(c, 32 * k - 1), (c, 32 * k)})
    for k in range(1, 8):
        codes.update({(15, 32 * k - 1), (15, 32 * k)})
    codes.update({(15, X_TOP - 1), (15, X_TOP)})
    for c in range(0, 15, 2):
        codes.add((c, (5 + 11 * c) % 32))
    return sorted(codes)


def measured_radixes(segment, radixes, fine, budget):
    """The U values whose carries are measured: the curves with the worst smallest and
    largest steps first, then the rest by their distance from the limits, while the codes fit."""
    steps = {radix: np.diff(curve(segment, radix)) / fine for radix in set(radixes)}
    ranked = [min(steps, key=lambda radix: (steps[radix].min(), radix)),
              max(steps, key=lambda radix: (steps[radix].max(), -radix))]
    ranked += sorted(steps, key=lambda radix: (min(steps[radix].min(), 2 - steps[radix].max()), radix))
    chosen = []
    for radix in ranked:
        if radix in chosen:
            continue
        if len(chosen) < 2 or len(required_codes(chosen + [radix])) <= budget:
            chosen.append(radix)
    return chosen


def mux_offset(coarse):
    """Least-squares t0, u, m of coarse[C] = t0 + C u + m * (cells selected)."""
    codes = np.arange(16)
    selected = np.array([bin(c).count("1") for c in codes])
    matrix = np.column_stack([np.ones(16), codes, selected])
    (t0, unit, offset), *_ = np.linalg.lstsq(matrix, np.asarray(coarse, dtype=float), rcond=None)
    return t0, unit, offset


def edge_skew(pairs):
    """Largest |rise - fall| over (rise, fall) pairs."""
    if not pairs:
        raise LineError("no edge pair for the skew")
    return max(abs(rise - fall) for rise, fall in pairs)


def curve_codes(radixes):
    """Every (C, x) that a calibrated curve of any of the U values passes."""
    codes = set()
    for radix in sorted(set(radixes)):
        codes.update(split(linear, radix) for linear in range(top_code(radix) + 1))
    return sorted(codes)


def worst_skew(segment, radixes):
    """Largest |rise - fall| over every code of the calibrated curves, as
    (skew, rise - fall, (C, x), measured); the lower code wins a tie."""
    worst = None
    for code in curve_codes(radixes):
        rise, fall, measured = segment.edges(*code)
        if not (np.isfinite(rise) and np.isfinite(fall)):
            raise LineError(f"C {code[0]} x {code[1]} has no finite rising and falling delay")
        if worst is None or abs(rise - fall) > worst[0]:
            worst = (abs(rise - fall), rise - fall, code, measured)
    if worst is None:
        raise LineError("no code to judge the edge skew at")
    return worst


def headroom(tmin, unit):
    return QUARTER_AT_3G2_PS - tmin - unit


def worst_curve(segment, radixes, fine):
    """Smallest step in ps and largest step in fine steps over the curves of every U."""
    worst = None
    for radix in sorted(set(radixes)):
        steps = np.diff(curve(segment, radix))
        low, high = int(np.argmin(steps)), int(np.argmax(steps))
        entry = {"u": radix, "min_step": steps[low], "min_at": low, "max_step": steps[high] / fine, "max_at": high}
        if worst is None:
            worst = {"min": entry, "max": entry}
        if entry["min_step"] < worst["min"]["min_step"]:
            worst["min"] = entry
        if entry["max_step"] > worst["max"]["max_step"]:
            worst["max"] = entry
    if worst is None:
        raise LineError("no U to form a curve with")
    return worst


def missing_codes(segment, radixes):
    return [code for code in required_codes(radixes) if code not in segment.measured]


def mean_fine(table):
    return (table.fine[16] - table.fine[0]) / 16


def figures(table, measured, controller_class):
    segment = Segment(table, measured)
    results = calibrations(segment, controller_class)
    radixes = calibrated_radixes(results)
    if ("fall_coarse", 0) not in table.falling:
        raise LineError("the table has no falling delay at code 0")
    if (15, X_TOP) not in measured:
        raise LineError("the top code C 15 x 256 is not measured")
    coarse = table.coarse
    tmin = coarse[0]
    unit = (coarse[15] - coarse[0]) / 15
    step = (table.step[7] - table.step[0]) / 7
    fine = mean_fine(table)
    if fine <= 0 or step <= 0 or unit <= 0:
        raise LineError(f"unit {unit:.3f} ps, step {step:.3f} ps and fine step {fine:.4f} ps must all be positive")
    _, _, offset = mux_offset(coarse)
    top = measured[(15, X_TOP)]

    chosen = measured_radixes(segment, radixes, fine, CODE_BUDGET)
    missing = missing_codes(segment, chosen)
    if missing:
        shown = ", ".join(f"C {c} x {x}" for c, x in missing[:8])
        raise LineError(f"{len(missing)} codes of the calibrated curves are not measured: {shown}")
    every = worst_curve(segment, radixes, fine)
    for limit in ("min", "max"):
        if every[limit]["u"] not in chosen:
            raise LineError(f"the curve with the worst {limit} step (U {every[limit]['u']}) has carries not measured")
    used = [r["u"] for r in results if r["in_range"] and not r["cal_fail"]]
    skew, signed, (skew_coarse, skew_x), skew_measured = worst_skew(segment, radixes)
    result = {
        "min_delay_ps": tmin,
        "max_delay_ps": top[0],
        "cal_min_step_ps": every["min"]["min_step"],
        "cal_max_step_lsb": every["max"]["max_step"],
        "edge_skew_ps": skew,
        "edge_skew_signed_ps": signed,
        "edge_skew_coarse": skew_coarse,
        "edge_skew_x": skew_x,
        "edge_skew_measured": int(skew_measured),
        "edge_skew_ends_ps": edge_skew([(tmin, table.falling["fall_coarse", 0]), top]),
        "headroom_ps": headroom(tmin, unit),
        "mux_offset_ps": offset,
        "mux_offset_lsb": offset / fine,
        "ramp_top_ps": coarse[15],
        "unit_ps": unit,
        "step_ps": step,
        "fine_ps": fine,
        "sixteen_loads_lsb": 16 * (table.fine[16] - table.fine[0]) / step - 16,
        "radix_min": radixes[0],
        "radix_max": radixes[-1],
        "radixes_found": len(radixes),
        "radixes_measured": len(chosen),
        "cal_fail_periods": sum(r["cal_fail"] for r in results),
        "cal_fail_in_range": sum(r["cal_fail"] and r["in_range"] for r in results),
        "additive_error_ps": max(abs(delays[0] - segment.additive(*raw(*code))) for code, delays in measured.items()),
    }
    if used:
        in_range = worst_curve(segment, used, fine)
        result["cal_min_step_in_range_ps"] = in_range["min"]["min_step"]
        result["cal_max_step_in_range_lsb"] = in_range["max"]["max_step"]
    return result, results, every


# How bad each figure of the rows is, larger being worse, for the worse of two
# pulses; the mux offset and sixteen loads against a step are held to the plan's
# third of a fine step and its band of -0.25 to 0 fine steps.
BADNESS = {
    "min_delay_ps": lambda value: value,
    "max_delay_ps": lambda value: -value,
    "cal_min_step_ps": lambda value: -value,
    "cal_max_step_lsb": lambda value: value,
    "edge_skew_ps": lambda value: value,
    "mux_offset_lsb": abs,
    "sixteen_loads_lsb": lambda value: abs(value + 0.125),
}
# figures that go with another's pulse
COMPANIONS = {"mux_offset_ps": "mux_offset_lsb", "edge_skew_signed_ps": "edge_skew_ps", "edge_skew_coarse": "edge_skew_ps",
              "edge_skew_x": "edge_skew_ps", "edge_skew_measured": "edge_skew_ps"}
# The headroom row is about the lock point at 3.2 GHz, so it takes the table of
# the 3.2 GHz pulse alone.
HEADROOM_PULSE = "156"


def read_figures(path):
    """Figures as the figures command printed them: {name: value}, in order."""
    try:
        handle = open(path)
    except OSError as error:
        raise LineError(f"{path}: {error.strerror}") from None
    figures = {}
    with handle:
        for number, text in enumerate(handle, 1):
            text = text.strip()
            if not text or text.startswith("line: "):
                continue
            name, equals, value = text.partition(" = ")
            if not equals or not name.isidentifier():
                raise LineError(f"{path} line {number}: neither a figure nor the analysis's own line: {text}")
            if name in figures:
                raise LineError(f"{path} line {number}: {name} appears twice")
            if value.lstrip("-").isdigit():
                figures[name] = int(value)
            else:
                figures[name] = _number(value, f"{path} line {number}")
    missing = [name for name in list(BADNESS) + list(COMPANIONS) + ["headroom_ps"] if name not in figures]
    if missing:
        raise LineError(f"{path}: no {', '.join(missing)}")
    return figures


def worse(by_pulse):
    """The worse of each row's figure over the pulses, as {name: (value, pulse)}."""
    if HEADROOM_PULSE not in by_pulse:
        raise LineError(f"no figures at the {HEADROOM_PULSE} ps pulse for the headroom")
    result = {}
    for name, badness in BADNESS.items():
        pulse = max(by_pulse, key=lambda tag: (badness(by_pulse[tag][name]), tag == HEADROOM_PULSE))
        result[name] = (by_pulse[pulse][name], pulse)
    for name, leader in COMPANIONS.items():
        pulse = result[leader][1]
        result[name] = (by_pulse[pulse][name], pulse)
    result["headroom_ps"] = (by_pulse[HEADROOM_PULSE]["headroom_ps"], HEADROOM_PULSE)
    return result


def _controller_class():
    try:
        from ks_model.control import Controller
    except ImportError as error:
        raise LineError(f"the controller model ks_model.control cannot be imported ({error})") from None
    return Controller


def _print_figures(result):
    for name, value in result.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")


def skew_text(figures, pulse=None):
    source = "measured" if figures["edge_skew_measured"] else "from the table's sum of parts"
    where = f" at the {pulse} ps pulse" if pulse else ""
    return (f"largest edge skew {figures['edge_skew_ps']:.3f} ps (rising less falling {figures['edge_skew_signed_ps']:+.3f} ps) "
            f"at C {figures['edge_skew_coarse']} x {figures['edge_skew_x']}{where}, {source}")


def _print_worse(items):
    by_pulse = {}
    for item in items:
        tag, equals, path = item.partition("=")
        if not equals or not tag.isdigit():
            raise LineError(f"--figures {item}: PULSE=PATH expected")
        if tag in by_pulse:
            raise LineError(f"--figures: the {tag} ps pulse is given twice")
        by_pulse[tag] = read_figures(path)
    if len(by_pulse) < 2:
        raise LineError("the figures of two pulses are needed")
    for tag, figures in by_pulse.items():
        _print_figures({f"{name}_{tag}": value for name, value in figures.items()})
    result = worse(by_pulse)
    print("line: the worse pulse of each figure: " +
          ", ".join(f"{name} at {pulse} ps" for name, (_, pulse) in result.items()))
    print("line: " + skew_text({name: value for name, (value, _) in result.items()}, result["edge_skew_ps"][1]))
    _print_figures({name: value for name, (value, _) in result.items()})
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ks_model.line")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("check", help="fail unless the controller model can be imported")
    plan = commands.add_parser("plan", help="print the codes the calibrated curve still needs measured")
    plan.add_argument("--table", required=True)
    plan.add_argument("--measured")
    check = commands.add_parser("figures", help="print the line bench's figures")
    check.add_argument("--table", required=True)
    check.add_argument("--measured", required=True)
    check.add_argument("--curves", help="CSV of every calibration and the worst curve")
    combine = commands.add_parser("worse", help="print each pulse's figures and the worse of them")
    combine.add_argument("--figures", action="append", required=True, metavar="PULSE=PATH",
                         help="output of the figures command at a pulse, in ps as 156 or 312")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "check":
            _controller_class()
            return 0
        if arguments.command == "worse":
            return _print_worse(arguments.figures)
        table = read_table(arguments.table)
        measured = read_measured(arguments.measured) if arguments.measured else {}
        controller_class = _controller_class()
        if arguments.command == "plan":
            segment = Segment(table, measured)
            radixes = calibrated_radixes(calibrations(segment, controller_class))
            chosen = measured_radixes(segment, radixes, mean_fine(table), CODE_BUDGET)
            print(f"line: U from calibration {' '.join(map(str, radixes))}, carries measured for {' '.join(map(str, chosen))}")
            for coarse, x in missing_codes(segment, chosen):
                print(f"code {coarse} {x}")
            return 0
        result, results, every = figures(table, measured, controller_class)
    except (LineError, TableError, OSError) as error:
        print(f"line: {error}", file=sys.stderr)
        return 1

    for r in results:
        print(f"line: C1 {r['c1']:2d} at {r['fraction']:.2f} of the pair, T {r['period']:7.2f} ps: "
              f"U {r['u']}{', cal_fail' if r['cal_fail'] else ''}{'' if r['in_range'] else ', outside 1.6 to 3.2 GHz'}")
    low, high = every["min"], every["max"]
    print(f"line: smallest step {low['min_step']:.3f} ps at L {low['min_at']} to {low['min_at'] + 1} with U {low['u']}")
    print(f"line: largest step {high['max_step']:.3f} fine steps at L {high['max_at']} to {high['max_at'] + 1} with U {high['u']}")
    print(f"line: {skew_text(result)} over every code of the curves")
    if arguments.curves:
        segment = Segment(table, measured)
        with open(arguments.curves, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["u", "linear", "coarse", "x", "delay_ps", "measured"])
            for radix in calibrated_radixes(results):
                for linear, delay in enumerate(curve(segment, radix)):
                    coarse, x = split(linear, radix)
                    writer.writerow([radix, linear, coarse, x, f"{delay:.3f}", int((coarse, x) in measured)])
    _print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
