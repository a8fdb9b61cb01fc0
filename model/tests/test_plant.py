import math
import unittest

import context
import numpy as np
from ks_model import tables
from ks_model.plant import Loop, Plant, Ripple, Sensitivity


def table():
    return tables.synth(50.0, 10.0, 8.0, 0.5, 0.25)


class Line(unittest.TestCase):
    def test_known_line(self):
        plant = Plant(table(), 312.5, offset_ps=2.0)
        self.assertAlmostEqual(plant.line((2, 1, 3, 1), 0), 4 * 79.75 + 2.0)

    def test_late_above_one_period(self):
        plant = Plant(table(), 312.5)
        self.assertEqual(plant.late((2, 1, 3, 1), 0), 1)
        self.assertEqual(plant.late((2, 0, 0, 0), 0), 0)

    def test_late_below_half_a_period(self):
        plant = Plant(table(), 700.0)
        self.assertEqual(plant.late((0, 0, 0, 0), 0), 1)
        self.assertEqual(plant.late((8, 0, 0, 0), 0), 0)

    def test_offset_moves_the_decision(self):
        code = (2, 0, 15, 0)
        self.assertEqual(Plant(table(), 312.5, offset_ps=-6).late(code, 0), 0)
        self.assertEqual(Plant(table(), 312.5, offset_ps=6).late(code, 0), 1)

    def test_noise_is_seeded(self):
        first = [Plant(table(), 312.5, noise_ps=1.0, seed=3).line((2, 0, 0, 0), n) for n in range(3)]
        again = [Plant(table(), 312.5, noise_ps=1.0, seed=3).line((2, 0, 0, 0), n) for n in range(3)]
        self.assertEqual(first, again)

    def test_noise_rms(self):
        plant = Plant(table(), 312.5, noise_ps=0.5, seed=1)
        lines = [plant.line((2, 0, 0, 0), n) - 280.0 for n in range(4000)]
        rms = math.sqrt(sum(value * value for value in lines) / len(lines))
        self.assertAlmostEqual(rms, 0.5, delta=0.03)


class Supply(unittest.TestCase):
    def test_ripple_shift(self):
        sensitivity = Sensitivity([50.0, 150.0], [-0.05, -0.15])
        ripple = Ripple(sensitivity, phase=math.pi / 2)
        self.assertAlmostEqual(ripple.supply_mv(0.0), 10.0)
        self.assertAlmostEqual(ripple.shift(100.0, 0.0), -1.0)
        self.assertAlmostEqual(ripple.supply_mv(5000.0), -10.0)
        plant = Plant(table(), 312.5, ripple=ripple)
        self.assertAlmostEqual(plant.line((0, 0, 0, 0), 0), 4 * (50.0 - 0.5))

    def test_slope_as_numpy_interpolates(self):
        delays = [147.52, 33.55, 109.53, 71.51]
        slopes = [-0.2061, -0.0215, -0.1435, -0.0827]
        sensitivity = Sensitivity(delays, slopes)
        self.assertEqual(sensitivity.slope(52.53), (-0.0215 - 0.0827) / 2)
        self.assertEqual(sensitivity.slope(20.0), -0.0215)
        self.assertEqual(sensitivity.slope(300.0), -0.2061)
        self.assertEqual(sensitivity.slope(109.53), -0.1435)
        for delay in [10.0, 33.55, 33.550000001, 50.0, 71.51, 90.0, 128.0, 147.52, 147.6, 400.0]:
            self.assertEqual(sensitivity.slope(delay),
                             float(np.interp(delay, sorted(delays), [slopes[delays.index(d)] for d in sorted(delays)])))
        self.assertTrue(math.isnan(sensitivity.slope(float("nan"))))


# sets the code to the number of edges seen and keeps every sample it is given
class Recorder:

    def __init__(self):
        self.edges = 0
        self.samples = []

    def segment_code(self):
        return (self.edges, 0, 0, 0)

    def clock(self, pd_late, standby=0):
        self.samples.append(pd_late)
        self.edges += 1


class Timing(unittest.TestCase):
    def test_sample_of_the_code_then_set(self):
        # coarse codes 4 to 7 put the line between one period and one and a half
        plant = Plant(tables.synth(50.0, 10.0, 8.0, 0.5), 1e12 / 3.0e9)
        loop = Loop(plant, Recorder())
        for _ in range(10):
            loop.edge()
        self.assertEqual(loop.controller.samples, [0, 0, 0, 0, 1, 1, 1, 1, 0, 0])
        self.assertEqual(loop.cycle, 40)

    def test_standby_holds_the_sample(self):
        plant = Plant(tables.synth(50.0, 10.0, 8.0, 0.5), 312.5)
        loop = Loop(plant, Recorder())
        for _ in range(3):
            loop.edge(standby=1)
        self.assertEqual(loop.controller.samples, [0, 0, 0])


if __name__ == "__main__":
    unittest.main()
