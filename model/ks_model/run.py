import copy
import importlib
import math
import time

import numpy as np

from . import noise, tables
from .plant import CYCLES_PER_DECISION, Loop, Plant, Ripple

RATES_HZ = np.linspace(1.6e9, 3.2e9, 9)
FAST_HZ = 3.2e9
OFFSETS_PS = (-6.0, 6.0)
START_PHASES = (1, 2, 3, 4)
RIPPLE_PHASES = 8
STEP_PRESET_PS = 316.5
STEP_PERIOD_PS = 312.5

LOCK_LIMIT_EDGES = 2000
HOLD_WINDOWS = 16
STANDBY_EDGES = 16
DRIFT_FINE_STEPS = 8
REFINE_LIMIT_EDGES = 40000

# A rate takes the table of the nearer low pulse: 312.5 ps (1.6 GHz) below 2.4 GHz,
# 156.25 ps (3.2 GHz) from 2.4 GHz up.
SLOW_TABLE_BELOW_HZ = 2.4e9


class RateTables:
    def __init__(self, fast, slow=None):
        self.fast = fast
        self.slow = fast if slow is None else slow

    def at(self, rate_hz):
        return self.slow if rate_hz < SLOW_TABLE_BELOW_HZ else self.fast


def default_controller():
    try:
        return importlib.import_module("ks_model.control").Controller
    except ModuleNotFoundError as error:
        raise ValueError(f"the controller model cannot be imported: {error}") from None


def period_ps(rate_hz):
    return 1e12 / rate_hz


def fine_step(table):
    return (table.fine[16] - table.fine[0]) / 16


def table_radix(table):
    unit = (table.coarse[4] - table.coarse[0]) / 4
    return int(round(unit / (fine_step(table) / 2)))


def preset_code(table, radix, line_ps):
    best = None
    for linear in range(tables.top_code(radix) + 1):
        if not table.covers(*tables.raw_code(linear, radix)):
            continue
        error = abs(4 * table.delay(linear, radix) - line_ps)
        if best is None or error < best[1]:
            best = (linear, error)
    return best[0]


def worst(results, key):
    chosen = None
    for result in results:
        if chosen is None or result[key] > chosen[key]:
            chosen = result
    if chosen is None:
        raise ValueError("worst of no results")
    return chosen


class Case:
    def __init__(self, table, rate_hz, controller_class, offset_ps=0.0, noise_ps=0.0,
                 ripple=None, seed=1, start_phase=0, **controller_options):
        self.rate_hz = rate_hz
        self.period = period_ps(rate_hz)
        self.plant = Plant(table, self.period, offset_ps, noise_ps, ripple, seed)
        self.controller = controller_class(**controller_options)
        self.controller.reset()
        self.loop = Loop(self.plant, self.controller, start_phase)
        self.start_phase = start_phase

    def line_error(self):
        code = self.controller.segment_code()
        return 4 * self.plant.table.raw(*code) + self.plant.drift_ps * 4 + self.plant.offset_ps - self.period

    def held(self, windows):
        # lock_lost stays set until a standby exit, so only a new one counts
        lost = self.controller.lock_lost
        for _ in range(windows * 4):
            self.loop.edge()
            if (self.controller.lock_lost and not lost) or not self.controller.locked:
                return False
        return True

    # Refinement starts on the first window after lock, so two windows pass before the
    # run waits for slave_hold to fall.
    def settle(self, limit_edges=REFINE_LIMIT_EDGES):
        for _ in range(8):
            self.loop.edge()
        for _ in range(limit_edges):
            if not getattr(self.controller, "slave_hold", False):
                return not self.controller.lock_lost
            self.loop.edge()
        return False

    def lock(self, limit_edges=LOCK_LIMIT_EDGES):
        found = self.loop.run_until(lambda c: c.locked, limit_edges)
        # rst_n is released start_phase input cycles before the first ck_div edge
        cycles = (self.loop.edges - 1) * CYCLES_PER_DECISION + self.start_phase
        error = self.line_error()
        result = {"rate_hz": self.rate_hz, "offset_ps": self.plant.offset_ps, "phase": self.start_phase,
                  "locked": found, "cycles": cycles, "line_error_ps": error,
                  "cal_fail": bool(self.controller.cal_fail), "u": self.controller.u}
        result["right"] = found and abs(error) < self.period / 4
        return result


# a case that never locks, locks to a wrong period or drops lock counts as the limit
def failed(result, limit_cycles):
    if not (result["locked"] and result["right"] and result.get("held", True)):
        return dict(result, cycles=limit_cycles, failed=True)
    return dict(result, failed=False)


def lock_case(table, controller_class, rate_hz, offset_ps, phase, noise_ps, ripple, seed):
    case = Case(table, rate_hz, controller_class, offset_ps, noise_ps, ripple, seed, phase)
    result = case.lock()
    if result["locked"]:
        result["held"] = case.held(HOLD_WINDOWS)
    return failed(result, LOCK_LIMIT_EDGES * CYCLES_PER_DECISION)


# Lock, hold and refinement before standby take most of a relock case and do not
# depend on the drift's sign, so both signs start from copies of one such run.
def relock_prefix(table, controller_class, rate_hz, offset_ps, noise_ps, ripple, seed):
    case = Case(table, rate_hz, controller_class, offset_ps, noise_ps, ripple, seed)
    first = case.lock()
    ready = first["locked"] and first["right"] and case.held(HOLD_WINDOWS) and case.settle()
    return case, first, ready


def relock_drift(case, first, ready, drift_sign):
    if not ready:
        return dict(first, relock_cycles=LOCK_LIMIT_EDGES * CYCLES_PER_DECISION, failed=True,
                    drift=drift_sign, why="no lock before standby")

    table = case.plant.table
    for _ in range(STANDBY_EDGES):
        case.loop.edge(standby=1)
    case.plant.drift_ps = drift_sign * DRIFT_FINE_STEPS * fine_step(table)
    start = case.loop.edges
    found = case.loop.run_until(lambda c: c.locked, LOCK_LIMIT_EDGES)
    cycles = (case.loop.edges - start) * CYCLES_PER_DECISION
    result = {"rate_hz": case.rate_hz, "offset_ps": case.plant.offset_ps, "drift": drift_sign, "locked": found,
              "relock_cycles": cycles, "line_error_ps": case.line_error()}
    result["right"] = found and abs(result["line_error_ps"]) < case.period / 4
    if found:
        result["held"] = case.held(HOLD_WINDOWS)
    if not (result["right"] and result.get("held", False)):
        return dict(result, relock_cycles=LOCK_LIMIT_EDGES * CYCLES_PER_DECISION, failed=True)
    return dict(result, failed=False)


# a copy of a case shares the table and the ripple, which no run changes
def fork(case):
    shared = {id(case.plant.table): case.plant.table}
    if case.plant.ripple is not None:
        shared[id(case.plant.ripple)] = case.plant.ripple
    return copy.deepcopy(case, shared)


def relock_case(table, controller_class, rate_hz, offset_ps, drift_sign, noise_ps, ripple, seed):
    return relock_drift(*relock_prefix(table, controller_class, rate_hz, offset_ps, noise_ps, ripple, seed),
                        drift_sign)


def lock_sweep(rate_tables, controller_class, noise_ps, sensitivity=None, seeds=(1,), rates=RATES_HZ,
               phases=START_PHASES, ripple_phases=0):
    results = []
    ripples = ripple_set(sensitivity, ripple_phases)
    for rate in rates:
        table = rate_tables.at(rate)
        for offset in OFFSETS_PS:
            for phase in phases:
                for ripple in ripples:
                    for seed in seeds:
                        results.append(lock_case(table, controller_class, rate, offset, phase,
                                                 noise_ps, ripple, seed))
    return results


def relock_sweep(rate_tables, controller_class, noise_ps, sensitivity=None, seeds=(1,), rates=RATES_HZ,
                 ripple_phases=0):
    results = []
    ripples = ripple_set(sensitivity, ripple_phases)
    for rate in rates:
        table = rate_tables.at(rate)
        for offset in OFFSETS_PS:
            prefixes = {}
            for drift in (-1, 1):
                for index, ripple in enumerate(ripples):
                    for seed in seeds:
                        if (index, seed) not in prefixes:
                            prefixes[index, seed] = relock_prefix(table, controller_class, rate, offset,
                                                                  noise_ps, ripple, seed)
                        case, first, ready = prefixes[index, seed]
                        results.append(relock_drift(fork(case), first, ready, drift))
    return results


def ripple_set(sensitivity, count):
    if not count:
        return [None]
    if sensitivity is None:
        raise ValueError("ripple cases need the supply sensitivity")
    return [Ripple(sensitivity, 2 * math.pi * k / count) for k in range(count)]


def in_lock(table, controller_class, rate_hz, offset_ps, noise_ps, seed, windows=256):
    case = Case(table, rate_hz, controller_class, offset_ps, noise_ps, None, seed)
    result = case.lock()
    if not (result["locked"] and result["right"]):
        raise RuntimeError(f"no lock at {rate_hz / 1e9:.2f} GHz, offset {offset_ps} ps, "
                           "so no dither can be taken")
    if not case.settle():
        raise RuntimeError(f"refinement did not end at {rate_hz / 1e9:.2f} GHz")
    slave = []
    for _ in range(windows * 4):
        case.loop.edge()
        if case.controller.lock_lost:
            raise RuntimeError(f"lock lost in the dither run at {rate_hz / 1e9:.2f} GHz")
        if getattr(case.controller, "slave_hold", False):
            raise RuntimeError(f"the slave was held in the dither run at {rate_hz / 1e9:.2f} GHz")
        slave.append(case.loop.slave_ps())
    return np.array(slave)


def dither(rate_tables, controller_class, rate_hz, noise_ps, seeds=(1, 2)):
    runs = []
    for offset in (0.0,) + OFFSETS_PS:
        for seed in seeds:
            slave = in_lock(rate_tables.at(rate_hz), controller_class, rate_hz, offset, noise_ps, seed)
            runs.append({"offset_ps": offset, "seed": seed, "pp": float(np.ptp(slave)),
                         "rms": float(np.std(slave))})
    return runs


def relock_after_step(table, controller_class, trace=None):
    radix = table_radix(table)
    preset = preset_code(table, radix, STEP_PRESET_PS)
    rate = 1e12 / STEP_PERIOD_PS
    case = Case(table, rate, controller_class, mode_preset=True, preset_l=preset, preset_u=radix)
    rows = []
    track_edges = []

    def note(controller):
        rows.append(((case.loop.edges - 1) * CYCLES_PER_DECISION * STEP_PERIOD_PS / 1000,
                     controller.c * controller.u + controller.x, int(controller.locked)))
        if not track_edges and controller.tracking:
            track_edges.append(case.loop.edges)
        return controller.locked

    found = case.loop.run_until(note, LOCK_LIMIT_EDGES)
    if trace:
        with open(trace, "w") as handle:
            handle.write("time_ns,code,locked\n")
            handle.writelines(f"{t:.4f},{code},{locked}\n" for t, code, locked in rows)
    if not found:
        raise RuntimeError("the model did not lock after the 4 ps step")
    # a partial table must hold the carry above the preset as well
    if table.partial and tables.split(preset, radix)[0] >= table.coarse_top:
        raise RuntimeError(f"the preset L {preset} lies in the top coarse row {table.coarse_top} "
                           "of the partial table, which holds no carry above it")
    # A run whose controller boots into tracking before its first ck_div edge
    # starts where the model enters tracking.
    tracking_ns = rows[-1][0] - track_edges[0] * CYCLES_PER_DECISION * STEP_PERIOD_PS / 1000
    return {"preset": preset, "radix": radix, "ns": rows[-1][0], "tracking_ns": tracking_ns,
            "preset_line_ps": 4 * table.delay(preset, radix)}


def refined_radix(table, controller_class, rate_hz, ripple):
    case = Case(table, rate_hz, controller_class, ripple=ripple)
    result = case.lock()
    if not result["locked"]:
        return None
    seen_hold = False
    for _ in range(REFINE_LIMIT_EDGES):
        case.loop.edge()
        hold = bool(getattr(case.controller, "slave_hold", False))
        if seen_hold and not hold:
            break
        seen_hold = seen_hold or hold
    return case.controller.u


def ripple_calibration(rate_tables, controller_class, sensitivity, rates=RATES_HZ,
                       phases=RIPPLE_PHASES):
    errors = []
    for rate in rates:
        table = rate_tables.at(rate)
        quiet = refined_radix(table, controller_class, rate, None)
        if quiet is None:
            raise RuntimeError(f"no lock on a quiet supply at {rate / 1e9:.2f} GHz")
        for ripple in ripple_set(sensitivity, phases):
            radix = refined_radix(table, controller_class, rate, ripple)
            error = math.inf if radix is None else abs(radix - quiet) / 2
            errors.append({"rate_hz": rate, "phase": ripple.phase, "error": error,
                           "quiet": quiet, "u": radix})
    return errors


def report(name, value, digits=2):
    print(f"{name} = {value:.{digits}f}")


def explain_failures(label, results, key):
    for result in results:
        if result.get("failed"):
            print(f"model: {label} failed at {result['rate_hz'] / 1e9:.2f} GHz, offset "
                  f"{result['offset_ps']:+.0f} ps: locked {result['locked']}, held {result.get('held', False)}, "
                  f"line less period {result['line_error_ps']:+.1f} ps, {key} counted as {result[key]}")


def main(arguments, controller_class=None):
    controller_class = controller_class or default_controller()
    started = time.process_time()
    rate_tables = read_tables(arguments)
    table = rate_tables.fast
    estimate = noise.read(arguments.noise) if arguments.noise else None
    sensitivity = noise.read_sensitivity(arguments.sensitivity) if arguments.sensitivity else None
    if estimate is None or sensitivity is None:
        raise ValueError("run needs --noise and --sensitivity from benches/lib/noise.tcl")
    line_noise = estimate.decision_rms()
    seeds = (arguments.seed,) if arguments.quick else tuple(arguments.seed + k for k in range(4))
    phases = START_PHASES[-1:] if arguments.quick else START_PHASES
    failures = 0
    print(f"model: {describe_tables(arguments)} (corner {table.corner}), decision noise "
          f"{line_noise:.3f} ps rms from the noise estimate")

    locks = lock_sweep(rate_tables, controller_class, line_noise, seeds=seeds, phases=phases)
    explain_failures("lock", locks, "cycles")
    failures += sum(result["failed"] for result in locks)
    slowest = worst(locks, "cycles")
    print(f"model: slowest lock at {slowest['rate_hz'] / 1e9:.2f} GHz, offset {slowest['offset_ps']:+.0f} ps")
    report("lock_cycles", slowest["cycles"], 0)
    calibration_failures = [result for result in locks if result["cal_fail"]]
    for rate in sorted({result["rate_hz"] for result in calibration_failures}):
        print(f"model: cal_fail at {rate / 1e9:.2f} GHz")
    report("cal_fail_cases", len(calibration_failures), 0)

    relocks = relock_sweep(rate_tables, controller_class, line_noise, seeds=seeds)
    explain_failures("relock", relocks, "relock_cycles")
    failures += sum(result["failed"] for result in relocks)
    report("relock_cycles", worst(relocks, "relock_cycles")["relock_cycles"], 0)

    runs = dither(rate_tables, controller_class, FAST_HZ, line_noise, seeds)
    report("dither_pp_ps", worst(runs, "pp")["pp"], 3)
    wander = worst(runs, "rms")["rms"]
    jitter = estimate.jitter(wander)
    print("model: random jitter is an estimate from simulated sensitivities and device noise")
    for block, value in estimate.block_rms().items():
        report(f"rj_{block}_ps", value, 3)
    report("rj_wander_ps", wander, 3)
    report("rj_ps", jitter, 3)

    step_lines(relock_after_step(rate_tables.at(1e12 / STEP_PERIOD_PS), controller_class, arguments.trace))

    errors = ripple_calibration(rate_tables, controller_class, sensitivity)
    report("cal_ripple_error_lsb", worst(errors, "error")["error"], 1)
    ripple_seeds = (arguments.seed,)
    ripple_locks = lock_sweep(rate_tables, controller_class, line_noise, sensitivity, ripple_seeds,
                              phases=START_PHASES[-1:], ripple_phases=RIPPLE_PHASES)
    explain_failures("lock under ripple", ripple_locks, "cycles")
    report("lock_cycles_ripple", worst(ripple_locks, "cycles")["cycles"], 0)
    report("lock_ripple_failures", sum(result["failed"] for result in ripple_locks), 0)
    ripple_relocks = relock_sweep(rate_tables, controller_class, line_noise, sensitivity, ripple_seeds,
                                  ripple_phases=RIPPLE_PHASES)
    explain_failures("relock under ripple", ripple_relocks, "relock_cycles")
    report("relock_cycles_ripple", worst(ripple_relocks, "relock_cycles")["relock_cycles"], 0)
    report("relock_ripple_failures", sum(result["failed"] for result in ripple_relocks), 0)

    report("model_failures", failures, 0)
    report("model_cpu_s", time.process_time() - started, 1)
    return 0


def read_tables(arguments):
    corner = getattr(arguments, "corner", None)
    slow = getattr(arguments, "slow_table", None)
    if corner:
        if arguments.table or slow:
            raise ValueError("give either --corner or --table, not both")
        return RateTables(*tables.read_corner(corner, getattr(arguments, "tables", None)))
    if not arguments.table:
        raise ValueError("give --corner or --table")
    return RateTables(tables.read(arguments.table), tables.read(slow) if slow else None)


def describe_tables(arguments):
    corner = getattr(arguments, "corner", None)
    if corner:
        fast, slow = tables.corner_paths(corner, getattr(arguments, "tables", None))
    else:
        fast, slow = arguments.table, getattr(arguments, "slow_table", None)
    if not slow:
        return f"table {fast} at every rate"
    return (f"table {slow} below {SLOW_TABLE_BELOW_HZ / 1e9:.1f} GHz and {fast} "
            f"from {SLOW_TABLE_BELOW_HZ / 1e9:.1f} GHz up")


def step_lines(step):
    print(f"model: step run from preset L {step['preset']} with U {step['radix']}, line "
          f"{step['preset_line_ps']:.2f} ps against {STEP_PERIOD_PS} ps, time from the first ck_div edge")
    report("relock_step_ns", step["ns"], 2)
    report("relock_step_tracking_ns", step["tracking_ns"], 2)


def step_report(arguments, controller_class=None):
    controller_class = controller_class or default_controller()
    table = tables.read(arguments.table, partial=arguments.partial)
    step_lines(relock_after_step(table, controller_class, arguments.trace))
    return 0


NO_JITTER = ("model: rj_ps not computed: the random-jitter estimate needs the noise CSV that bench model "
             "writes at run time (--noise), and no committed file holds it")


def rate_report(arguments, controller_class=None):
    controller_class = controller_class or default_controller()
    rate_tables = read_tables(arguments)
    print(f"model: {describe_tables(arguments)}")
    estimate = noise.read(arguments.noise) if arguments.noise else None
    line_noise = estimate.decision_rms() if estimate else 0.0
    if estimate is None:
        print("model: cell noise off, as no --noise was given")
    seeds = (arguments.seed,)
    period = period_ps(arguments.rate)

    locks = lock_sweep(rate_tables, controller_class, line_noise, seeds=seeds, rates=(arguments.rate,))
    explain_failures("lock", locks, "cycles")
    slowest = worst(locks, "cycles")
    print(f"model: slowest lock with the detector offset at {slowest['offset_ps']:+.0f} ps, rst_n released "
          f"{slowest['phase']} input cycles before the first ck_div edge")
    report("lock_cycles", slowest["cycles"], 0)
    report("lock_ns", slowest["cycles"] * period / 1000, 1)

    relocks = relock_sweep(rate_tables, controller_class, line_noise, seeds=seeds, rates=(arguments.rate,))
    explain_failures("relock", relocks, "relock_cycles")
    relock = worst(relocks, "relock_cycles")["relock_cycles"]
    report("relock_cycles", relock, 0)
    report("relock_ns", relock * period / 1000, 1)

    runs = dither(rate_tables, controller_class, arguments.rate, line_noise, seeds)
    report("dither_pp_ps", worst(runs, "pp")["pp"], 3)
    failures = sum(result["failed"] for result in locks + relocks)
    report("model_failures", failures, 0)
    if estimate is None:
        print(NO_JITTER)
    else:
        print("model: random jitter is an estimate from simulated sensitivities and device noise")
        report("rj_ps", estimate.jitter(worst(runs, "rms")["rms"]), 3)
    return 1 if failures else 0
