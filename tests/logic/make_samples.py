#!/usr/bin/env python3
"""Sample sequences for the conformance case: python3 make_samples.py KIND SEED OUT."""

import math
import os
import random
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "model"))

from ks_model.control import Controller  # noqa: E402

# segment in ps, near the typical corner
T_MIN, UNIT, STEP, FINE, HALF = 49.3, 12.1, 8.49, 0.503, 0.25


def line_delay(code):
    c, k, f, h = code
    return 4.0 * (T_MIN + UNIT * c + STEP * k + FINE * f + HALF * h)


def closed_loop(seed):
    """pd_late of a line with ripple and noise around the controller, with two standby spells."""
    generator = random.Random(seed)
    controller = Controller()
    controller.reset()
    period = 312.5
    ripple_phase = generator.uniform(0.0, 2.0 * math.pi)
    samples = []
    schedule = [(12500, 0, 0.0), (30, 1, 16 * FINE * 4 / 2), (260, 0, 0.0),
                (30, 1, -16 * FINE * 4 / 2), (260, 0, 0.0), (30, 1, 60.0), (900, 0, 0.0)]
    edge = 0
    for length, standby, drift in schedule:
        period += drift
        for _ in range(length):
            time_ns = edge * 4 * period * 1e-3
            ripple = 5.0 * math.sin(2.0 * math.pi * 0.1 * time_ns + ripple_phase)
            noise = generator.gauss(0.0, 0.4)
            late = int(line_delay(controller.segment_code()) + ripple + noise > period)
            samples.append((late, standby))
            controller.clock(late, standby)
            edge += 1
    return samples


def random_bits(seed):
    """Random pd_late with runs, and random standby spells."""
    generator = random.Random(seed)
    samples = []
    late = 0
    standby = 0
    for _ in range(6000):
        if generator.random() < 0.3:
            late = 1 - late
        if generator.random() < (0.05 if standby else 0.002):
            standby = 1 - standby
        samples.append((late, standby))
    return samples


def main(argv):
    if len(argv) != 4 or argv[1] not in ("closed", "random"):
        print("usage: make_samples.py closed|random SEED OUT", file=sys.stderr)
        return 2
    samples = (closed_loop if argv[1] == "closed" else random_bits)(int(argv[2]))
    with open(argv[3], "w") as handle:
        handle.writelines(f"{late} {standby}\n" for late, standby in samples)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
