import argparse
import io
import unittest
from contextlib import redirect_stdout

import context
import standin
from ks_model import run, tables


class Worst(unittest.TestCase):
    def test_both_orders(self):
        low = {"cycles": 200, "name": "low"}
        high = {"cycles": 300, "name": "high"}
        self.assertEqual(run.worst([low, high], "cycles")["name"], "high")
        self.assertEqual(run.worst([high, low], "cycles")["name"], "high")

    def test_none(self):
        with self.assertRaises(ValueError):
            run.worst([], "cycles")

    def test_failed_case_counts_as_limit(self):
        result = run.failed({"locked": True, "right": False, "cycles": 120}, 8000)
        self.assertEqual(result["cycles"], 8000)
        self.assertTrue(result["failed"])
        self.assertEqual(run.failed({"locked": True, "right": True, "cycles": 120}, 8000)["cycles"], 120)


class Codes(unittest.TestCase):
    def test_radix_and_preset(self):
        table = tables.synth(49.0, 12.0, 8.0, 0.5)
        self.assertEqual(run.table_radix(table), 48)
        self.assertEqual(run.preset_code(table, 48, 316.1), 2 * 48 + 24)
        self.assertEqual(run.preset_code(table, 48, 316.9), 2 * 48 + 25)


class Lock(unittest.TestCase):
    def test_lock_at_one_period(self):
        table = tables.synth(49.0, 12.0, 8.0, 0.5, 0.25)
        for offset in (-6.0, 6.0):
            result = run.lock_case(table, standin.Controller, 3.2e9, offset, 0, 0.0, None, 1)
            self.assertFalse(result["failed"])
            self.assertFalse(result["cal_fail"])
            self.assertEqual(result["u"], 48)
            self.assertLess(abs(result["line_error_ps"]), 1.0)
            self.assertLess(result["cycles"], 384)

    def test_start_phase_adds_cycles(self):
        table = tables.synth(49.0, 12.0, 8.0, 0.5, 0.25)
        first = run.lock_case(table, standin.Controller, 2.4e9, 0.0, 0, 0.0, None, 1)
        later = run.lock_case(table, standin.Controller, 2.4e9, 0.0, 3, 0.0, None, 1)
        self.assertEqual(later["cycles"] - first["cycles"], 3)

    def test_relock_after_drift(self):
        table = tables.synth(49.0, 12.0, 8.0, 0.5, 0.25)
        for drift in (-1, 1):
            result = run.relock_case(table, standin.Controller, 3.2e9, 0.0, drift, 0.0, None, 1)
            self.assertFalse(result["failed"])
            self.assertLess(result["relock_cycles"], 160)

    def test_relock_sweep_shares_the_run_before_standby(self):
        table = tables.synth(49.0, 12.0, 8.0, 0.5, 0.25)
        swept = run.relock_sweep(run.RateTables(table), standin.Controller, 0.3, seeds=(1, 2), rates=(2.8e9,))
        alone = [run.relock_case(table, standin.Controller, 2.8e9, offset, drift, 0.3, None, seed)
                 for offset in run.OFFSETS_PS for drift in (-1, 1) for seed in (1, 2)]
        self.assertEqual(len(swept), 8)
        self.assertEqual(swept, alone)
        self.assertEqual([result["drift"] for result in swept[:4]], [-1, -1, 1, 1])
        self.assertEqual([result["relock_cycles"] for result in swept], [116, 148, 116, 148, 116, 148, 116, 116])

    def test_step_run_on_partial_table(self):
        # the preset lies at C 4, as at ff_cold
        whole = tables.synth(36.0, 10.0, 8.0, 0.5, 0.25)

        def cut(coarse_top):
            rows = {(part, index): value for part, index, value in whole.rows()
                    if part in ("fine", "half") or (part == "coarse" and index <= coarse_top)
                    or (part == "step" and index <= 1)}
            return tables.SegmentTable(rows, "synthetic", "partial", partial=True)

        result = run.relock_after_step(cut(5), standin.Controller)
        self.assertEqual(tables.split(result["preset"], result["radix"])[0], 4)
        self.assertEqual(result, run.relock_after_step(whole, standin.Controller))
        with self.assertRaisesRegex(RuntimeError, "top coarse row 4"):
            run.relock_after_step(cut(4), standin.Controller)

    def test_step_run(self):
        table = tables.synth(49.0, 12.0, 8.0, 0.5, 0.25)
        result = run.relock_after_step(table, standin.Controller)
        self.assertEqual(result["radix"], 48)
        self.assertGreater(result["ns"], 10.0)
        self.assertLess(result["ns"], 100.0)


class NearerPulse(unittest.TestCase):
    def test_split_at_2g4(self):
        fast = tables.synth(49.0, 12.0, 8.0, 0.5)
        slow = tables.synth(49.0, 12.0, 8.0, 0.52)
        rate_tables = run.RateTables(fast, slow)
        for rate in (1.6e9, 2.2e9, 2.3999e9):
            self.assertIs(rate_tables.at(rate), slow)
        for rate in (2.4e9, 2.6e9, 3.2e9):
            self.assertIs(rate_tables.at(rate), fast)
        self.assertIs(run.RateTables(fast).at(1.6e9), fast)

    def test_sweep_takes_each_rate_s_table(self):
        # U counts half loads in a unit, so the lighter loads of the slow table give a larger U
        fast = tables.synth(49.0, 12.0, 8.0, 0.5, 0.25)
        slow = tables.synth(49.0, 12.0, 8.0, 0.45, 0.225)
        results = run.lock_sweep(run.RateTables(fast, slow), standin.Controller, 0.0, rates=(1.6e9, 3.2e9),
                                 phases=(0,))
        radixes = {(result["rate_hz"], result["u"]) for result in results if not result["failed"]}
        self.assertEqual(radixes, {(1.6e9, 50), (3.2e9, 48)})
        results = run.lock_sweep(run.RateTables(slow, fast), standin.Controller, 0.0, rates=(1.6e9, 3.2e9),
                                 phases=(0,))
        self.assertEqual({result["u"] for result in results if result["rate_hz"] == 1.6e9}, {48})
        self.assertNotIn(48, {result["u"] for result in results if result["rate_hz"] == 3.2e9})

    def test_missing_slow_table_fails(self):
        arguments = argparse.Namespace(table=context.case("segment_tt.csv"), slow_table=context.case("absent.csv"))
        with self.assertRaises(OSError):
            run.read_tables(arguments)


class Report(unittest.TestCase):
    def test_run_prints_every_figure(self):
        arguments = argparse.Namespace(table=context.case("segment_tt.csv"), noise=context.case("noise_known.csv"),
                                       sensitivity=context.case("sensitivity_known.csv"), seed=1, quick=True,
                                       trace=None)
        output = io.StringIO()
        with redirect_stdout(output):
            run.main(arguments, standin.Controller)
        names = [line.split(" = ")[0] for line in output.getvalue().splitlines() if " = " in line]
        for name in ("lock_cycles", "relock_cycles", "dither_pp_ps", "rj_ps", "relock_step_ns",
                     "relock_step_tracking_ns", "cal_ripple_error_lsb", "lock_cycles_ripple", "relock_cycles_ripple"):
            self.assertIn(name, names)

    def test_run_without_noise_fails(self):
        arguments = argparse.Namespace(table=context.case("segment_tt.csv"), noise=None,
                                       sensitivity=context.case("sensitivity_known.csv"), seed=1, quick=True,
                                       trace=None)
        with self.assertRaises(ValueError):
            run.main(arguments, standin.Controller)


if __name__ == "__main__":
    unittest.main()
