import io
import os
import shutil
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import context
from ks_model import __main__ as cli
from ks_model import run, startup, tables


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def command(*argv):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        status = cli.main(list(argv))
    return status, output.getvalue(), errors.getvalue()


class Rate(unittest.TestCase):
    # Hand-typed tt table, controller mirror. With the offset at -6 ps the line locks
    # at 4 t_seg = 318.5 ps at 3.2 GHz, where coarse 2 (71.96 ps) is early and 3
    # (84.06 ps) late, so C1 = 3. In ck_div cycles: synchronisers 4, ramp 2 (C1 + 1),
    # two searches 14 each, load 2, four windows 16, i.e. 58; at four input cycles
    # each, plus the release four cycles before the first edge, 236. At 1.6 GHz
    # C1 = 10 (148.60 and 159.16 ps about 157.75 ps), which gives 292. Relock is the
    # exit 3, re-search 10 and five windows 20, 33 cycles or 132 input cycles. The
    # dither moves between adjacent codes, one load (0.52 ps) less the half load (0.24 ps).
    def test_known_answer(self):
        status, output, _ = command("rate", "--table", context.case("segment_tt.csv"), "--rate", "3.2e9")
        self.assertEqual(status, 0)
        values = figures(output)
        self.assertEqual(values["lock_cycles"], 236)
        self.assertEqual(values["lock_ns"], 73.8)
        self.assertEqual(values["relock_cycles"], 132)
        self.assertEqual(values["relock_ns"], 41.2)
        self.assertAlmostEqual(values["dither_pp_ps"], 0.28, places=3)
        self.assertEqual(values["model_failures"], 0)

        status, output, _ = command("--table", context.case("segment_tt.csv"), "--rate", "1.6e9")
        self.assertEqual(status, 0)
        values = figures(output)
        self.assertEqual(values["lock_cycles"], 292)
        self.assertEqual(values["lock_ns"], 182.5)
        self.assertEqual(values["relock_ns"], 82.5)

    def test_no_jitter_without_noise(self):
        _, output, _ = command("rate", "--table", context.case("segment_tt.csv"), "--rate", "3.2e9")
        self.assertNotIn("rj_ps", figures(output))
        self.assertIn("rj_ps not computed", output)
        self.assertIn("cell noise off", output)

    def test_jitter_with_noise(self):
        status, output, _ = command("rate", "--table", context.case("segment_tt.csv"), "--rate", "3.2e9",
                                    "--noise", context.case("noise_known.csv"))
        self.assertEqual(status, 0)
        self.assertGreater(figures(output)["rj_ps"], 0)
        self.assertNotIn("not computed", output)

    def test_missing_table_fails(self):
        status, output, errors = command("rate", "--table", context.case("absent.csv"), "--rate", "3.2e9")
        self.assertEqual(status, 1)
        self.assertIn("absent.csv", errors)
        self.assertEqual(figures(output), {})

    def test_garbled_table_fails(self):
        status, output, errors = command("rate", "--table", context.case("segment_garbled.csv"), "--rate", "3.2e9")
        self.assertEqual(status, 1)
        self.assertIn("6l.40", errors)
        self.assertEqual(figures(output), {})
        status, _, errors = command("rate", "--table", context.case("logic_table_garbled.csv"), "--rate", "3.2e9")
        self.assertEqual(status, 1)
        self.assertIn("no row step,3", errors)

    def test_table_or_corner(self):
        status, _, errors = command("rate", "--rate", "3.2e9")
        self.assertEqual(status, 1)
        self.assertIn("--corner or --table", errors)
        status, _, errors = command("rate", "--corner", "tt", "--table", context.case("segment_tt.csv"),
                                    "--rate", "3.2e9")
        self.assertEqual(status, 1)


class Corner(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_committed_tables(self):
        fast, slow = tables.read_corner("ss_hot", os.path.join(context.MODEL, "tables"))
        self.assertEqual((fast.corner, slow.corner), ("ss_hot", "ss_hot"))
        self.assertGreater(slow.fine[16] - slow.fine[0], fast.fine[16] - fast.fine[0])

    def test_in_place_folder(self):
        self.assertEqual(os.path.realpath(tables.corner_folder()),
                         os.path.realpath(os.path.join(context.MODEL, "tables")))

    def test_wrong_corner_fails(self):
        for pulse in tables.PULSES:
            shutil.copy(context.case("segment_tt.csv"), os.path.join(self.folder, f"ss_hot_{pulse}.csv"))
        with self.assertRaisesRegex(tables.TableError, "corner tt, not ss_hot"):
            tables.read_corner("ss_hot", self.folder)

    def test_missing_slow_table_fails(self):
        shutil.copy(context.case("segment_tt.csv"), os.path.join(self.folder, "tt_156.csv"))
        status, output, errors = command("rate", "--corner", "tt", "--tables", self.folder, "--rate", "3.2e9")
        self.assertEqual(status, 1)
        self.assertIn("tt_312.csv", errors)
        self.assertEqual(figures(output), {})

    def test_nearer_pulse(self):
        for pulse in tables.PULSES:
            shutil.copy(context.case("segment_tt.csv"), os.path.join(self.folder, f"tt_{pulse}.csv"))
        status, output, _ = command("startup", "--corner", "tt", "--tables", self.folder, "--rates", "2.2e9,2.4e9")
        self.assertEqual(status, 0)
        rows = [line.split()[1:] for line in output.splitlines() if line.startswith("startup: tt ")]
        self.assertEqual([(row[1], row[2]) for row in rows], [("2.20", "312"), ("2.40", "156")])


class Startup(unittest.TestCase):
    def test_known_answer(self):
        table = tables.read(context.case("segment_tt.csv"))
        rows = startup.corner_rows(run.RateTables(table), run.default_controller(), "tt", (1.6e9, 3.2e9))
        self.assertEqual([row["lock_cycles"] for row in rows], [292, 236])
        self.assertEqual([row["relock_cycles"] for row in rows], [132, 132])
        self.assertEqual([row["lock_ns"] for row in rows], [182.5, 73.75])
        self.assertEqual([row["lock_offset_ps"] for row in rows], [-6.0, -6.0])
        self.assertEqual([row["lock_phase"] for row in rows], [4, 4])
        self.assertEqual(sum(row["cal_fail_cases"] for row in rows), 0)

    def test_worst_row_in_both_orders(self):
        low = {"corner": "tt", "rate_hz": 3.2e9, "lock_offset_ps": -6.0, "lock_cycles": 236, "relock_cycles": 148,
               "cal_fail_cases": 0}
        high = dict(low, corner="ff_cold", lock_cycles=340, relock_cycles=132)
        for rows in ([low, high], [high, low]):
            output = io.StringIO()
            with redirect_stdout(output):
                startup.print_summary(rows)
            values = figures(output.getvalue())
            self.assertEqual((values["startup_lock_cycles"], values["startup_relock_cycles"]), (340, 148))
            self.assertIn("slowest lock at ff_cold", output.getvalue())

    def test_line_too_short_fails(self):
        # four segments of at most 115 ps cannot span the 625 ps of 1.6 GHz
        short = tables.synth(25.0, 4.0, 3.0, 0.2)
        with self.assertRaisesRegex(startup.StartupError, "1.60 GHz"):
            startup.corner_rows(run.RateTables(short), run.default_controller(), "short", (1.6e9,))


if __name__ == "__main__":
    unittest.main()
