import bisect
import math

import numpy as np

CYCLES_PER_DECISION = 4
RIPPLE_MV = 20.0
RIPPLE_HZ = 100e6


class Sensitivity:
    def __init__(self, delays, slopes, corner="", source=""):
        order = np.argsort(delays)
        self.delays = np.asarray(delays, float)[order]
        self.slopes = np.asarray(slopes, float)[order]
        self.delay_list = self.delays.tolist()
        self.slope_list = self.slopes.tolist()
        self.corner = corner
        self.source = source

    # ps per mV, linear in the segment's delay between the codes measured and held
    # beyond them. The sum is the one np.interp makes, term for term, at a quarter of
    # its cost on a single value.
    def slope(self, delay):
        delays, slopes = self.delay_list, self.slope_list
        if delay != delay:
            return delay
        if delay >= delays[-1]:
            return slopes[-1]
        if delay < delays[0]:
            return slopes[0]
        j = bisect.bisect_right(delays, delay) - 1
        if delays[j] == delay:
            return slopes[j]
        return (slopes[j + 1] - slopes[j]) / (delays[j + 1] - delays[j]) * (delay - delays[j]) + slopes[j]


class Ripple:
    def __init__(self, sensitivity, phase=0.0, peak_to_peak_mv=RIPPLE_MV, frequency=RIPPLE_HZ):
        self.sensitivity = sensitivity
        self.phase = phase
        self.amplitude = peak_to_peak_mv / 2
        self.frequency = frequency

    def supply_mv(self, time_ps):
        return self.amplitude * math.sin(2 * math.pi * self.frequency * time_ps * 1e-12 + self.phase)

    def shift(self, segment_ps, time_ps):
        return self.sensitivity.slope(segment_ps) * self.supply_mv(time_ps)


class Plant:
    def __init__(self, table, period_ps, offset_ps=0.0, noise_ps=0.0, ripple=None, seed=1):
        self.table = table
        self.period_ps = period_ps
        self.offset_ps = offset_ps
        self.noise_ps = noise_ps
        self.ripple = ripple
        self.drift_ps = 0.0
        self.random = np.random.default_rng(seed)
        self.table_delays = {}

    def segment(self, code, time_ps=0.0):
        raw = self.table_delays.get(code)
        if raw is None:
            raw = self.table_delays[code] = self.table.raw(*code)
        delay = raw + self.drift_ps
        if self.ripple is not None:
            delay += self.ripple.shift(delay, time_ps)
        return delay

    def line(self, code, cycle):
        time_ps = cycle * self.period_ps
        delay = 4 * self.segment(code, time_ps) + self.offset_ps
        if self.noise_ps > 0:
            delay += self.random.normal(0.0, self.noise_ps)
        return delay

    # the detector samples the input clock with the line's edge, so a line shorter
    # than half a period reads late as well as one longer than a period
    def late(self, code, cycle):
        return int(math.fmod(self.line(code, cycle), self.period_ps) < self.period_ps / 2)


class Loop:
    def __init__(self, plant, controller, start_phase=0):
        self.plant = plant
        self.controller = controller
        self.cycle = start_phase
        self.edges = 0
        self.slave_code = controller.segment_code()
        self.sample = plant.late(self.slave_code, self.cycle)

    # The code set at a ck_div edge reaches the line within that input cycle, and the
    # next edge takes the retimed decision of the launch two cycles after the change.
    def edge(self, standby=0):
        controller = self.controller
        controller.clock(self.sample, standby)
        self.edges += 1
        self.cycle += CYCLES_PER_DECISION
        code = controller.segment_code()
        if not getattr(controller, "slave_hold", False):
            self.slave_code = code

        # the detector is stopped in standby, so its retimed bit holds
        if not standby:
            self.sample = self.plant.late(code, self.cycle - 2)
        return code

    def slave_ps(self):
        return self.plant.table.raw(*self.slave_code) + self.plant.drift_ps

    def run_until(self, condition, limit_edges, standby=0):
        for _ in range(limit_edges):
            self.edge(standby)
            if condition(self.controller):
                return True
        return False
