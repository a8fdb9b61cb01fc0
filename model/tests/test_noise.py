import math
import os
import tempfile
import unittest

import numpy as np

import context
from ks_model import noise


def write_text(folder, text):
    path = os.path.join(folder, "input.csv")
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Combination(unittest.TestCase):

    def test_known_sum(self):
        estimate = noise.read(context.case("noise_known.csv"))
        blocks = estimate.block_rms()
        self.assertAlmostEqual(blocks["inbuf"], 0.05)
        self.assertAlmostEqual(blocks["segment"], 0.2)
        self.assertAlmostEqual(blocks["outbuf"], 0.1)
        self.assertAlmostEqual(estimate.jitter(), math.sqrt(0.0025 + 0.04 + 0.01))
        self.assertAlmostEqual(estimate.jitter(0.2), math.sqrt(0.0025 + 0.04 + 0.01 + 0.04))
        self.assertAlmostEqual(estimate.decision_rms(), math.sqrt(4 * 0.04 + 2 * 0.0025))
        self.assertEqual(estimate.corner, "tt")

    def test_missing_block(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_text(folder, "block,node,thermal_ps,flicker_ps\ninbuf,m,0.1,0\nsegment,n0,0.1,0\n")
            with self.assertRaisesRegex(noise.NoiseError, "outbuf"):
                noise.read(path)

    def test_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_text(folder, "block,node,thermal_ps,flicker_ps\ninbuf,m,0.1x,0\n")
            with self.assertRaisesRegex(noise.NoiseError, "not a number"):
                noise.read(path)
            path = write_text(folder, "block,node,thermal_ps\ninbuf,m,0.1\n")
            with self.assertRaisesRegex(noise.NoiseError, "header"):
                noise.read(path)
            path = write_text(folder, "block,node,thermal_ps,flicker_ps\ninbuf,m,0.1\n")
            with self.assertRaisesRegex(noise.NoiseError, "fields"):
                noise.read(path)


class Sensitivities(unittest.TestCase):

    def test_slope(self):
        sensitivity = noise.read_sensitivity(context.case("sensitivity_known.csv"))
        self.assertAlmostEqual(sensitivity.slope(50.0), -0.06)
        self.assertAlmostEqual(sensitivity.slope(150.0), -0.5)
        self.assertAlmostEqual(sensitivity.slope(100.0), -0.28)

    def test_wrong_sign_fails(self):
        text = ("coarse,step,loads,half,low_ps,nominal_ps,high_ps,supply_step_mv\n"
                "0,0,0,0,49.4,50.0,50.6,10\n")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(noise.NoiseError, "does not fall"):
                noise.read_sensitivity(write_text(folder, text))


class Sensitivity(unittest.TestCase):

    def test_isf_of_a_triangle(self):
        # 2 fs a aC at the peak, falling to zero 4 ps either side
        offsets = np.linspace(-6, 6, 13)
        shifts = np.clip(2.0 - 0.5 * np.abs(offsets), 0, None) * 10.0
        isf, isf_squared = noise.isf_integrals(offsets, shifts, 10.0)
        self.assertAlmostEqual(isf, 2e3 * 4e-12, places=18)
        self.assertAlmostEqual(isf_squared / ((2e3) ** 2 * 2 * 4e-12 / 3), 1.0, delta=0.05)

    def test_window_that_misses_the_transition(self):
        with self.assertRaisesRegex(noise.NoiseError, "span"):
            noise.isf_integrals([-1, 0, 1], [10, 20, 15], 10.0)

    def test_white_and_flicker(self):
        frequencies = np.logspace(3, 10, 71)
        white = 1e-24
        corner = 1e6
        psd = white * (1 + corner / frequencies)
        level, flicker = noise.band_split(frequencies, psd)
        self.assertAlmostEqual(level / white, 1.0, places=2)
        self.assertAlmostEqual(flicker / (white * corner * math.log(1.6e9 / 1e4)), 1.0, places=2)

    def test_node_jitter(self):
        thermal, flicker = noise.node_jitter(1e-8, 4e-4, 2e-24, 1e-16)
        self.assertAlmostEqual(thermal, math.sqrt(1e-24 * 4e-4) * 1e12)
        self.assertAlmostEqual(flicker, 1e-8 * 1e-8 * 1e12)

    def test_crossings(self):
        time = np.arange(0, 10.0, 1.0)
        values = np.array([0, 0, 1, 1, 1, 0, 0, 1, 1, 1], float)
        np.testing.assert_allclose(noise.crossings(time, values, 0.5), [1.5, 6.5])
        np.testing.assert_allclose(noise.crossings(time, values, 0.5, rising=False), [4.5])


if __name__ == "__main__":
    unittest.main()
