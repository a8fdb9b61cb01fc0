import contextlib
import io
import math
import os
import tempfile
import unittest

import numpy as np

import context
from ks_model import __main__, noise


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


class PhaseNoise(unittest.TestCase):
    rate = 3.2e9
    frequencies = np.logspace(4, math.log10(1.6e9), 2001)

    def test_white_integrates_to_its_jitter(self):
        level = noise.ssb_phase_noise(self.frequencies, 0.2, "thermal", self.rate)
        # (2 pi f0)^2 sigma^2 / (2 band): -142.96 dBc/Hz for 0.2 ps at 3.2 GHz
        expected = (2 * math.pi * 3.2e9) ** 2 * 0.2e-12 ** 2 / (2 * (1.6e9 - 1e4))
        self.assertAlmostEqual(level[0] / expected, 1.0, places=9)
        self.assertAlmostEqual(10 * math.log10(level[-1]), -142.96, places=2)
        self.assertAlmostEqual(noise.integrated_jitter_ps(self.frequencies, level, self.rate), 0.2, places=6)

    def test_carrier_scales_the_level_not_the_jitter(self):
        fast = noise.ssb_phase_noise(self.frequencies, 0.2, "thermal", 3.2e9)
        slow = noise.ssb_phase_noise(self.frequencies, 0.2, "thermal", 1.6e9)
        self.assertAlmostEqual(fast[0] / slow[0], 4.0)
        self.assertAlmostEqual(noise.integrated_jitter_ps(self.frequencies, slow, 1.6e9), 0.2, places=6)

    def test_flicker_falls_as_one_over_f(self):
        level = noise.ssb_phase_noise(self.frequencies, 0.1, "flicker", self.rate)
        self.assertAlmostEqual(level[0] / level[1000], self.frequencies[1000] / self.frequencies[0])
        self.assertAlmostEqual(noise.integrated_jitter_ps(self.frequencies, level, self.rate), 0.1, places=4)

    def test_sources_of_the_known_estimate(self):
        sources = noise.read(context.case("noise_known.csv")).sources()
        self.assertAlmostEqual(sources[("inbuf", "thermal")], 0.03)
        self.assertAlmostEqual(sources[("inbuf", "flicker")], 0.04)
        self.assertAlmostEqual(sources[("segment", "thermal")], 0.12)
        self.assertAlmostEqual(sources[("segment", "flicker")], 0.16)
        self.assertAlmostEqual(sources[("outbuf", "flicker")], 0.0)
        self.assertAlmostEqual(math.sqrt(sum(value ** 2 for value in sources.values())),
                               noise.read(context.case("noise_known.csv")).jitter())

    def test_bad_input_fails(self):
        with self.assertRaisesRegex(noise.NoiseError, "Hz only"):
            noise.ssb_phase_noise([1e3, 1e6], 0.1, "thermal", self.rate)
        with self.assertRaisesRegex(noise.NoiseError, "kind"):
            noise.ssb_phase_noise([1e5, 1e6], 0.1, "shot", self.rate)
        with self.assertRaisesRegex(noise.NoiseError, "rise"):
            noise.integrated_jitter_ps([1e6, 1e5], [1e-14, 1e-14], self.rate)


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


NETLIST = """* cells
.subckt ks_inv a y vdd vss
N1 y a vdd vdd pmos_rvt l=20n nfin=4
N2 y a vss vss nmos_rvt l=20n nfin=3
.ends
.subckt ks_cmux a b sel selb y vdd vss
NA1 pa a vdd vdd pmos_slvt l=20n nfin=11
NA2 na a vss vss nmos_slvt l=20n nfin=9
NA3 y sel pa vdd pmos_slvt l=20n nfin=12
NA4 y selb na vss nmos_slvt l=20n nfin=10
NB1 pb b vdd vdd pmos_slvt l=20n
+ nfin=5
NB2 nb b vss vss nmos_slvt l=20n nfin=4
NB3 y selb pb vdd pmos_slvt l=20n nfin=12
NB4 y sel nb vss nmos_slvt l=20n nfin=10
.ends
.subckt tree a0 a1 a2 a3 s0 s0b s1 s1b y vdd vss
NP0 p0 a0 vdd vdd pmos_slvt l=20n nfin=18
NP1 p1 a1 vdd vdd pmos_slvt l=20n nfin=18
NP2 p2 a2 vdd vdd pmos_slvt l=20n nfin=18
NP3 p3 a3 vdd vdd pmos_slvt l=20n nfin=18
NQ0 q0 s0 p0 vdd pmos_slvt l=20n nfin=12
NQ1 q0 s0b p1 vdd pmos_slvt l=20n nfin=12
NQ2 q1 s0 p2 vdd pmos_slvt l=20n nfin=12
NQ3 q1 s0b p3 vdd pmos_slvt l=20n nfin=12
NR0 y s1 q0 vdd pmos_slvt l=20n nfin=12
NR1 y s1b q1 vdd pmos_slvt l=20n nfin=12
.ends
"""


class Drivers(unittest.TestCase):
    def names(self, subckt, node, controls):
        devices, _ = noise.subckt_devices(NETLIST, subckt)
        return sorted(device["name"] for device in noise.drivers(devices, node, controls))

    def test_inverter(self):
        self.assertEqual(self.names("ks_inv", "y", {}), ["N1", "N2"])

    def test_mux_follows_the_selected_side(self):
        self.assertEqual(self.names("ks_cmux", "y", {"sel": 0, "selb": 1}), ["NA1", "NA2"])
        self.assertEqual(self.names("ks_cmux", "y", {"sel": 1, "selb": 0}), ["NB1", "NB2"])

    def test_tree_follows_both_select_levels(self):
        self.assertEqual(self.names("tree", "y", {"s0": 0, "s0b": 1, "s1": 0, "s1b": 1}), ["NP0"])
        self.assertEqual(self.names("tree", "y", {"s0": 1, "s0b": 0, "s1": 1, "s1b": 0}), ["NP3"])
        self.assertEqual(self.names("tree", "y", {"s0": 0, "s0b": 1, "s1": 1, "s1b": 0}), ["NP2"])

    def test_continuation_line(self):
        devices, ports = noise.subckt_devices(NETLIST, "ks_cmux")
        self.assertEqual([device["fins"] for device in devices if device["name"] == "NB1"], [5])
        self.assertEqual(ports, ["a", "b", "sel", "selb", "y", "vdd", "vss"])

    def test_missing_subcircuit(self):
        with self.assertRaises(noise.NoiseError):
            noise.subckt_devices(NETLIST, "ks_step")


# two copies of a 100 ps path; the kicked one is later by shift_s in cycle 2
def kick_run(shift_s, baseline_s=0.0, lose_peak=False):
    period = 312.5e-12
    time = np.arange(0, 5 * period, 0.125e-12)

    def wave(delay):
        return 0.35 * (1 - np.cos(2 * np.pi * (time - delay) / period))

    late = np.zeros_like(time)
    late[(time > 2 * period) & (time < 3 * period)] = shift_s
    plan = [{"cycle": 0, "copy": 0, "node": "", "offset_ps": 0.0, "time": 0.0, "charge_ac": 0.0},
            {"cycle": 1, "copy": 0, "node": "", "offset_ps": 0.0, "time": 0.0, "charge_ac": 0.0},
            {"cycle": 2, "copy": 0, "node": "n0", "offset_ps": 0.0,
             "time": 40e-12 + (0.06e-12 if lose_peak else 0), "charge_ac": 40.0}]
    return time, wave(10e-12), [wave(110e-12 + baseline_s + late)], wave(110e-12), plan, period


def edge_of(cycle):
    return cycle * 312.5e-12 + 10e-12 + 312.5e-12 / 4


class Kicks(unittest.TestCase):
    def test_shift_against_the_copy(self):
        time, source, output, reference, plan, period = kick_run(150e-15, baseline_s=20e-15)
        shifts, baseline = noise.kick_shifts(time, source, output, reference, 0.7, plan,
                                             edge_of, period)
        self.assertAlmostEqual(baseline, 20.0, delta=1.0)
        self.assertAlmostEqual(shifts[0]["shift_fs"], 150.0, delta=1.0)

    def test_copies_kicked_in_one_cycle(self):
        time, source, outputs, reference, plan, period = kick_run(150e-15, baseline_s=20e-15)
        second = 0.35 * (1 - np.cos(2 * np.pi * (time - 110e-12 + 5e-15
                                                 - 40e-15 * ((time > 2 * period) & (time < 3 * period))) / period))
        plan.append({"cycle": 2, "copy": 1, "node": "n1", "offset_ps": 0.0, "time": 40e-12, "charge_ac": 40.0})
        shifts, baseline = noise.kick_shifts(time, source, outputs + [second], reference, 0.7, plan,
                                             edge_of, period)
        self.assertAlmostEqual(baseline, 20.0, delta=1.0)
        self.assertEqual([kick["node"] for kick in shifts], ["n0", "n1"])
        self.assertAlmostEqual(shifts[0]["shift_fs"], 150.0, delta=1.0)
        self.assertAlmostEqual(shifts[1]["shift_fs"], 40.0, delta=1.0)

    def test_kick_in_a_missing_copy_fails(self):
        time, source, outputs, reference, plan, period = kick_run(150e-15)
        plan[-1]["copy"] = 1
        with self.assertRaisesRegex(noise.NoiseError, "1 kicked copies"):
            noise.kick_shifts(time, source, outputs, reference, 0.7, plan, edge_of, period)

    def test_copy_nodes(self):
        self.assertEqual(noise.copy_node("xseg.xu1.m", 0), "xseg.xu1.m")
        self.assertEqual(noise.copy_node("xseg.xu1.m", 2), "xseg_k2.xu1.m")
        self.assertEqual(noise.copy_node("ck_buf", 3), "ck_buf_k3")

    def test_plan_in_copies(self):
        time = np.arange(0, 400e-12, 0.5e-12)
        node = np.clip((time - 150e-12) / 10e-12 + 0.5, 0, 1) * 0.7
        plan = noise.plan_kicks(time, [node, node], ["xseg.n0", "xout.m1"], 0.7, 312.5e-12, 100e-12, 6, 40.0, 3)
        kicks = [kick for kick in plan if kick["node"]]
        self.assertEqual(len(kicks), 2 * len(noise.KICK_OFFSETS))
        self.assertEqual([(kick["cycle"], kick["copy"]) for kick in kicks[:4]], [(8, 0), (8, 1), (8, 2), (9, 0)])
        self.assertEqual(kicks[-1]["cycle"], 8 + (2 * len(noise.KICK_OFFSETS) - 1) // 3)
        lines = noise.kick_lines(plan, lambda cycle: cycle * 312.5e-12)
        self.assertIn(" 0 xseg_k1.n0 pwl(", lines[1])
        self.assertIn(" 0 xout_k1.m1 pwl(", lines[-1])
        with self.assertRaisesRegex(noise.NoiseError, "at least one"):
            noise.plan_kicks(time, [node], ["xseg.n0"], 0.7, 312.5e-12, 100e-12, 6, 40.0, 0)

    def test_quiet_cycles_apart_from_the_kicks(self):
        time = np.arange(0, 400e-12, 0.5e-12)
        node = np.clip((time - 150e-12) / 10e-12 + 0.5, 0, 1) * 0.7
        plan = noise.plan_kicks(time, [node], ["xseg.n0"], 0.7, 312.5e-12, 100e-12, 0, 40.0, 3, kick_cycle=2)
        self.assertEqual([kick["cycle"] for kick in plan if not kick["node"]], [0, 1])
        self.assertEqual([(kick["cycle"], kick["copy"]) for kick in plan if kick["node"]][:4],
                         [(2, 0), (2, 1), (2, 2), (3, 0)])
        with self.assertRaisesRegex(noise.NoiseError, "kicks from cycle 1 would fall in the quiet cycles from 0"):
            noise.plan_kicks(time, [node], ["xseg.n0"], 0.7, 312.5e-12, 100e-12, 0, 40.0, 3, kick_cycle=1)

    def test_kick_without_a_time_point_fails(self):
        time, source, output, reference, plan, period = kick_run(150e-15, lose_peak=True)
        with self.assertRaisesRegex(noise.NoiseError, "no time point"):
            noise.kick_shifts(time, source, output, reference, 0.7, plan, edge_of, period)

    def test_lost_output_edge_fails(self):
        time, source, output, reference, plan, period = kick_run(150e-15)
        output[0][(time > 600e-12) & (time < 1100e-12)] = 0.1
        with self.assertRaisesRegex(noise.NoiseError, "output edges"):
            noise.kick_shifts(time, source, output, reference, 0.7, plan, edge_of, period)

    def test_plan_and_sources(self):
        time = np.arange(0, 400e-12, 0.5e-12)
        node = np.clip((time - 150e-12) / 10e-12 + 0.5, 0, 1) * 0.7
        plan = noise.plan_kicks(time, [node], ["xseg.n0"], 0.7, 312.5e-12, 100e-12, 6, 40.0)
        kicks = [kick for kick in plan if kick["node"]]
        self.assertEqual(len(plan), noise.REFERENCE_CYCLES + len(noise.KICK_OFFSETS))
        middle = noise.KICK_OFFSETS.index(0.0)
        self.assertAlmostEqual(kicks[middle]["time"], 50e-12, delta=0.1e-12)
        self.assertAlmostEqual(kicks[middle + 1]["offset_ps"], 6.0, delta=0.1)
        lines = noise.kick_lines(plan, lambda cycle: cycle * 312.5e-12)
        self.assertEqual(len(lines), len(noise.KICK_OFFSETS))
        self.assertIn(" 0 xseg.n0 pwl(", lines[0])
        self.assertIn("8.000000e-05", lines[0])

    def test_settled_before_the_probe_cycle(self):
        period = 312.5e-12
        time = np.arange(0, 5 * period, 0.25e-12)
        starts = [k * period + 50e-12 for k in range(5)]

        def node(late_s):
            crossing = np.array([start + 30e-12 + (late_s if k == 2 else 0.0) for k, start in enumerate(starts)])
            phase = time[:, None] - crossing[None, :]
            return (0.7 * np.clip(phase / 10e-12 + 0.5, 0, 1) * (phase < period / 2)).sum(axis=1)

        noise.check_settled(time, [node(0.0)], ["xseg.n0"], 0.7, period, starts[4], starts[2:4])
        self.assertAlmostEqual(noise.check_settled(time, [node(0.5e-15)], ["xseg.n0"], 0.7, period, starts[4],
                                                   starts[2:4]) * 1e15, 0.5, delta=0.01)
        with self.assertRaisesRegex(noise.NoiseError, "xseg.n0 is not settled after the input edge at 0.675 ns"):
            noise.check_settled(time, [node(2e-15)], ["xseg.n0"], 0.7, period, starts[4], starts[2:4])
        with self.assertRaisesRegex(noise.NoiseError, "not settled"):
            noise.check_settled(time, [node(-2e-15)], ["xseg.n0"], 0.7, period, starts[4], starts[2:4])
        noise.check_settled(time, [node(2e-15)], ["xseg.n0"], 0.7, period, starts[4], starts[3:4])
        with self.assertRaisesRegex(noise.NoiseError, "does not switch"):
            noise.check_settled(time, [np.zeros_like(time)], ["xseg.n0"], 0.7, period, starts[4], starts[2:4])

    def test_node_that_never_switches(self):
        time = np.arange(0, 400e-12, 0.5e-12)
        with self.assertRaisesRegex(noise.NoiseError, "does not switch"):
            noise.plan_kicks(time, [np.zeros_like(time)], ["xseg.n0"], 0.7, 312.5e-12, 100e-12, 6, 40.0)


class Delays(unittest.TestCase):
    # pulses of half a period with 10 ps edges, crossing half supply at cycle * period + delay
    def square(self, time, delays, period):
        points = [(0.0, 0.0)]
        for cycle, delay in enumerate(delays):
            start = cycle * period + delay
            points += [(start - 5e-12, 0.0), (start + 5e-12, 0.7),
                       (start + period / 2 - 5e-12, 0.7), (start + period / 2 + 5e-12, 0.0)]
        points.append((time[-1] + 1e-12, 0.0))
        return np.interp(time, *zip(*points))

    def test_known_delays(self):
        time = np.arange(0, 4000e-12, 1e-12)
        inputs = self.square(time, [100e-12] * 4, 1000e-12)
        outputs = self.square(time, [150e-12, 150e-12, 180.5e-12, 220.5e-12], 1000e-12)
        delays = noise.cycle_delays(time, inputs, outputs, 0.7, 50e-12, 3, 1000e-12)
        np.testing.assert_allclose(delays, [50.0, 80.5, 120.5], atol=0.01)

    def test_glitch_fails(self):
        time = np.arange(0, 4000e-12, 1e-12)
        inputs = self.square(time, [100e-12] * 4, 1000e-12)
        outputs = self.square(time, [150e-12] * 4, 1000e-12)
        outputs[(time > 1200e-12) & (time < 1210e-12)] = 0.0
        with self.assertRaisesRegex(noise.NoiseError, "2 output edges"):
            noise.cycle_delays(time, inputs, outputs, 0.7, 50e-12, 3, 1000e-12)


class SupplyRun(unittest.TestCase):
    def run_command(self, *copies):
        square = Delays().square
        period = 1000e-12
        time = np.arange(0, 3000e-12, 1e-12)
        inputs = square(time, [100e-12] * 3, period)
        columns = []
        for delays in copies:
            columns += [inputs, square(time, [100e-12 + delay for delay in delays], period)]
        with tempfile.TemporaryDirectory() as folder:
            wave = os.path.join(folder, "supply.wave")
            np.savetxt(wave, np.column_stack([part for column in columns for part in (time, column)]))
            out = os.path.join(folder, "sensitivity.csv")
            arguments = __main__.parser().parse_args(
                ["sensitivity", "--wave", wave, "--codes", "0,0,0,0", "4,0,0,0", "--vdd", "0.7",
                 "--period", str(period), "--after", "50e-12", "--step", "10", "--corner", "tt", "--out", out])
            with contextlib.redirect_stdout(io.StringIO()):
                arguments.handler(arguments)
            with open(out) as handle:
                text = handle.read()
            return noise.read_sensitivity(out), text

    def test_three_supplies(self):
        sensitivity, text = self.run_command([0, 60e-12, 110e-12], [0, 59.1e-12, 106e-12], [0, 58e-12, 104e-12])
        self.assertIn("0,0,0,0,60.000,59.100,58.000,10", text)
        self.assertIn("4,0,0,0,110.000,106.000,104.000,10", text)
        np.testing.assert_allclose(sensitivity.delays, [59.1, 106.0], atol=1e-9)
        np.testing.assert_allclose(sensitivity.slopes, [-0.1, -0.3], atol=1e-9)

    def test_delay_that_rises_with_the_supply_fails(self):
        with self.assertRaises(noise.NoiseError):
            self.run_command([0, 58e-12, 110e-12], [0, 59e-12, 107e-12], [0, 60e-12, 104e-12])

    def test_missing_copy_fails(self):
        with self.assertRaisesRegex(noise.NoiseError, "12 columns expected, found 8"):
            self.run_command([0, 60e-12, 110e-12], [0, 58e-12, 104e-12])


class Combine(unittest.TestCase):
    def test_known_node(self):
        shifts = [{"node": "y", "offset_ps": offset, "shift_fs": shift, "charge_ac": 10.0}
                  for offset, shift in [(-4, 0.0), (-2, 10.0), (0, 20.0), (2, 10.0), (4, 0.0)]]
        nodes = [{"node": "y", "block": "segment", "file": "cells", "subckt": "ks_inv", "cell_node": "y",
                  "controls": ""}]
        psd = {"pmos_rvt": (1e-24, 0.0), "nmos_rvt": (2e-24, 0.0)}
        rows = noise.combine(shifts, nodes, psd, {"cells": NETLIST})
        white = 4 * 1e-24 + 3 * 2e-24
        isf_squared = (1e3 * 1e3) * 2e-12 * 2 + (2e3 * 2e3) * 2e-12
        self.assertAlmostEqual(rows[0]["thermal_ps"], math.sqrt(white / 2 * isf_squared) * 1e12, places=6)
        self.assertEqual(rows[0]["flicker_ps"], 0.0)
