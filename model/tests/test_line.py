import contextlib
import io
import os
import tempfile
import unittest

import context  # noqa: F401
from ks_model import line, tables
from standin import Controller

# A linear segment: Tmin 50 ps, unit 12 ps, step 8 ps, sixteen loads of 0.5 ps, half 0.25 ps, so U = 48.
TMIN, UNIT, STEP, FINE, HALF = 50.0, 12.0, 8.0, 0.5, 0.25


def parts(coarse=None, fall_offset=None):
    rise = {("coarse", c): value for c, value in
            enumerate(coarse if coarse is not None else [TMIN + UNIT * c for c in range(16)])}
    rise.update({("step", k): TMIN + STEP * k for k in range(8)})
    rise.update({("fine", f): TMIN + FINE * f for f in range(17)})
    rise[("half", 1)] = TMIN + HALF
    rows = dict(rise)
    if fall_offset is not None:
        rows.update({("fall_" + part, index): value + fall_offset for (part, index), value in rise.items()})
    return tables.SegmentTable(rows, "test", "test")


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text, name="table.csv"):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path


class ReadMeasured(Files):
    def test_measured_duplicate_and_garbled_fail(self):
        good = "coarse,x,rise_ps,fall_ps\n3,10,90.0,91.0\n"
        self.assertEqual(line.read_measured(self.write(good, "m.csv")), {(3, 10): (90.0, 91.0)})
        with self.assertRaisesRegex(line.LineError, "twice"):
            line.read_measured(self.write(good + "3,10,90.5,91.0\n", "m.csv"))
        with self.assertRaisesRegex(line.LineError, "no number"):
            line.read_measured(self.write(good + "4,10,nan0,91.0\n", "m.csv"))
        with self.assertRaisesRegex(line.LineError, "outside"):
            line.read_measured(self.write(good + "14,257,90.0,91.0\n", "m.csv"))
        with self.assertRaisesRegex(line.LineError, "fields"):
            line.read_measured(self.write(good + "4,10,90.0\n", "m.csv"))


class Codes(unittest.TestCase):
    def test_raw(self):
        self.assertEqual(line.raw(3, 0), (3, 0, 0, 0))
        self.assertEqual(line.raw(3, 31), (3, 0, 15, 1))
        self.assertEqual(line.raw(3, 32), (3, 1, 0, 0))
        self.assertEqual(line.raw(15, 255), (15, 7, 15, 1))
        self.assertEqual(line.raw(15, 256), (15, 7, 16, 0))

    def test_split(self):
        self.assertEqual(line.split(0, 48), (0, 0))
        self.assertEqual(line.split(47, 48), (0, 47))
        self.assertEqual(line.split(48, 48), (1, 0))
        self.assertEqual(line.split(15 * 48 + 256, 48), (15, 256))
        with self.assertRaises(ValueError):
            line.split(15 * 48 + 257, 48)

    def test_additive_model(self):
        segment = line.Segment(parts())
        self.assertAlmostEqual(segment.delay(2, 33), TMIN + 2 * UNIT + STEP + HALF)
        self.assertAlmostEqual(segment.delay(15, 256), TMIN + 15 * UNIT + 7 * STEP + 16 * FINE)
        measured = line.Segment(parts(), {(2, 33): (99.0, 98.0)})
        self.assertAlmostEqual(measured.delay(2, 33), 99.0)

    def test_residual_of_measured_neighbours(self):
        table = parts()
        plain = line.Segment(table)
        measured = {(5, 0): (plain.delay(5, 0) + 0.2, 0.0), (5, 1): (plain.delay(5, 1) + 0.2, 0.0),
                    (5, 41): (plain.delay(5, 41) - 0.1, 0.0), (4, 47): (plain.delay(4, 47) + 0.3, 0.0)}
        segment = line.Segment(table, measured)
        self.assertAlmostEqual(segment.delay(5, 1) - plain.delay(5, 1), 0.2)
        self.assertAlmostEqual(segment.delay(5, 21) - plain.delay(5, 21), 0.05)
        self.assertAlmostEqual(segment.delay(5, 45) - plain.delay(5, 45), -0.1)
        self.assertAlmostEqual(segment.delay(4, 3) - plain.delay(4, 3), 0.3)
        self.assertAlmostEqual(segment.delay(6, 3) - plain.delay(6, 3), 0.0)
        self.assertAlmostEqual(segment.delay_raw(5, 0, 10, 1), segment.delay(5, 21))
        with self.assertRaises(line.LineError):
            segment.delay_raw(5, 2, 16, 0)

    def test_required_codes(self):
        codes = set(line.required_codes([48]))
        for c in range(1, 16):
            self.assertTrue({(c - 1, 47), (c - 1, 46), (c, 0), (c, 1)} <= codes)
        self.assertTrue({(0, 31), (0, 32), (7, 31), (7, 32), (15, 223), (15, 224), (15, 256)} <= codes)
        self.assertNotIn((0, 63), codes)


class Figures(unittest.TestCase):
    def test_mux_offset(self):
        for offset in (0.4, -0.4):
            coarse = [47.0 + 11.5 * c + offset * bin(c).count("1") for c in range(16)]
            t0, unit, m = line.mux_offset(coarse)
            self.assertAlmostEqual(t0, 47.0)
            self.assertAlmostEqual(unit, 11.5)
            self.assertAlmostEqual(m, offset)

    def test_mux_offset_carries(self):
        # the carries come out u + m, u - m and u - 2m
        coarse = [50.0 + 12.0 * c + 0.3 * bin(c).count("1") for c in range(16)]
        self.assertAlmostEqual(coarse[1] - coarse[0], 12.3)
        self.assertAlmostEqual(coarse[4] - coarse[3], 11.7)
        self.assertAlmostEqual(coarse[8] - coarse[7], 11.4)
        self.assertAlmostEqual(line.mux_offset(coarse)[2], 0.3)

    def test_headroom(self):
        self.assertAlmostEqual(line.headroom(60.0, 12.0), 6.1)
        self.assertAlmostEqual(line.headroom(65.1, 17.5), -4.5)

    def test_skew_worst_in_both_orders(self):
        self.assertAlmostEqual(line.edge_skew([(50.0, 47.0), (280.0, 281.0)]), 3.0)
        self.assertAlmostEqual(line.edge_skew([(50.0, 49.0), (280.0, 284.5)]), 4.5)
        with self.assertRaises(line.LineError):
            line.edge_skew([])

    def test_linear_curve(self):
        worst = line.worst_curve(line.Segment(parts()), [48], FINE)
        self.assertAlmostEqual(worst["min"]["min_step"], HALF)
        self.assertAlmostEqual(worst["max"]["max_step"], 0.5)

    def test_gap_and_fold(self):
        # the 4-unit cell 1 ps long: a gap of 1.25 ps at 3 to 4, a fold of 0.75 ps at 7 to 8
        coarse = [TMIN + UNIT * c + (1.0 if c & 4 else 0.0) for c in range(16)]
        worst = line.worst_curve(line.Segment(parts(coarse)), [48], FINE)
        self.assertAlmostEqual(worst["max"]["max_step"], 2.5)
        self.assertEqual(worst["max"]["max_at"], 4 * 48 - 1)
        self.assertAlmostEqual(worst["min"]["min_step"], -0.75)
        self.assertEqual(worst["min"]["min_at"], 8 * 48 - 1)

    def test_worst_over_radixes_in_both_orders(self):
        segment = line.Segment(parts())
        for radixes in ([46, 48, 50], [50, 48, 46]):
            worst = line.worst_curve(segment, radixes, FINE)
            # U 46 leaves 12 - 45 * 0.25 = 0.75 ps at a carry; U 50 folds by 12 - 49 * 0.25 = -0.25 ps
            self.assertAlmostEqual(worst["max"]["max_step"], 1.5)
            self.assertEqual(worst["max"]["u"], 46)
            self.assertAlmostEqual(worst["min"]["min_step"], -0.25)
            self.assertEqual(worst["min"]["u"], 50)


class Budget(unittest.TestCase):
    def test_worst_curves_first_in_both_orders(self):
        segment = line.Segment(parts())
        for radixes in ([44, 46, 48, 50, 52], [52, 50, 48, 46, 44]):
            chosen = line.measured_radixes(segment, radixes, FINE, 0)
            # U 52 folds most and U 44 gaps most; a budget of no code keeps just those two
            self.assertEqual(chosen, [52, 44])

    def test_budget_fills_by_margin(self):
        segment = line.Segment(parts())
        chosen = line.measured_radixes(segment, [44, 47, 48, 52], FINE, 1000)
        self.assertEqual(chosen, [52, 44, 47, 48])


class Calibration(unittest.TestCase):
    def test_u_of_a_linear_segment(self):
        segment = line.Segment(parts())
        results = line.calibrations(segment, Controller)
        inside = [r for r in results if r["c1"] <= 15]
        self.assertEqual({r["u"] for r in inside}, {48})
        self.assertFalse(any(r["cal_fail"] for r in inside))

    def test_u_with_the_controller_model(self):
        from ks_model.control import Controller as Model
        results = line.calibrations(line.Segment(parts()), Model)
        self.assertEqual(line.calibrated_radixes(results), [48])

    def test_u_of_a_long_unit(self):
        coarse = [TMIN + 13.0 * c for c in range(16)]
        segment = line.Segment(parts(coarse))
        self.assertEqual(line.calibrate(segment, 4 * (TMIN + 13.0 * 4.5), Controller)["u"], 52)

    def test_failed_calibration_leaves_no_curve(self):
        results = [{"u": 48, "cal_fail": True}, {"u": 46, "cal_fail": False}, {"u": 47, "cal_fail": False}]
        self.assertEqual(line.calibrated_radixes(results), [46, 47])
        with self.assertRaisesRegex(line.LineError, "every period"):
            line.calibrated_radixes([{"u": 48, "cal_fail": True}])

    def test_periods_cover_every_pair(self):
        periods = line.calibration_periods(line.Segment(parts()))
        self.assertEqual(sorted({c1 for c1, _, _ in periods}), list(range(2, 17)))
        for c1, fraction, period in periods:
            if c1 <= 15:
                self.assertTrue(4 * (TMIN + UNIT * (c1 - 1)) < period < 4 * (TMIN + UNIT * c1))

    def test_periods_follow_the_measured_carry(self):
        # a measured C = 1 longer than the table's must still lie above the pair's lowest period
        table = parts()
        segment = line.Segment(table, {(1, 0): (TMIN + UNIT + 0.5, 0.0)})
        lowest = min(period for c1, _, period in line.calibration_periods(segment) if c1 == 2)
        self.assertGreater(lowest, 4 * (TMIN + UNIT + 0.5))
        self.assertFalse(line.calibrate(segment, lowest, Controller)["cal_fail"])

    def test_figures(self):
        table = parts(fall_offset=-1.5)
        segment = line.Segment(table)
        measured = {code: (segment.delay(*code), segment.delay(*code) - 1.5) for code in line.required_codes([48])}
        measured[(15, 256)] = (TMIN + 15 * UNIT + 7 * STEP + 16 * FINE, TMIN + 15 * UNIT + 7 * STEP + 16 * FINE + 2.5)
        result, _, _ = line.figures(table, measured, Controller)
        self.assertAlmostEqual(result["min_delay_ps"], TMIN)
        self.assertAlmostEqual(result["max_delay_ps"], 294.0)
        self.assertAlmostEqual(result["edge_skew_ps"], 2.5)
        self.assertAlmostEqual(result["edge_skew_signed_ps"], -2.5)
        self.assertEqual((result["edge_skew_coarse"], result["edge_skew_x"], result["edge_skew_measured"]), (15, 256, 1))
        self.assertAlmostEqual(result["edge_skew_ends_ps"], 2.5)
        self.assertAlmostEqual(result["headroom_ps"], 78.1 - TMIN - UNIT)
        self.assertAlmostEqual(result["unit_ps"], UNIT)
        self.assertAlmostEqual(result["fine_ps"], FINE)
        self.assertAlmostEqual(result["sixteen_loads_lsb"], 0.0)
        self.assertAlmostEqual(result["mux_offset_ps"], 0.0)
        self.assertAlmostEqual(result["cal_min_step_ps"], HALF)

    def test_skew_between_the_ends(self):
        # falling loads slower up to eight of them and faster beyond, so eight loads at C 0 are the worst
        table = parts(fall_offset=-1.0)
        for f in range(17):
            table.falling["fall_fine", f] += 0.5 * min(f, 16 - f)
        ends = {(0, 0): (TMIN, TMIN - 1.0), (15, 256): (294.0, 293.0)}
        segment = line.Segment(table, ends)
        skew, signed, code, measured = line.worst_skew(segment, [48])
        self.assertAlmostEqual(skew, 3.0)
        self.assertAlmostEqual(signed, -3.0)
        self.assertEqual((code, measured), ((0, 16), False))
        self.assertAlmostEqual(line.edge_skew(list(ends.values())), 1.0)

    def test_skew_moved_by_the_measured_residuals(self):
        table = parts(fall_offset=-1.0)
        additive = TMIN + 3 * UNIT
        segment = line.Segment(table, {(3, 0): (additive + 0.4, additive - 1.2), (3, 20): (additive + 5 + 0.4, additive + 5 - 1.2)})
        rise, fall, measured = segment.edges(3, 10)
        self.assertAlmostEqual(rise - fall, 1.6)
        self.assertFalse(measured)
        self.assertEqual(segment.edges(3, 20)[2], True)

    def test_skew_worst_of_the_curve_in_both_orders(self):
        table = parts(fall_offset=0.0)
        plain = line.Segment(table)
        for first, expected in (((+3.0, -3.5), (-3.5, (7, 20))), ((-3.5, +3.0), (-3.5, (5, 10)))):
            measured = {}
            for coarse, x, offset in ((5, 10, first[0]), (7, 20, first[1])):
                for at, shift in ((0, 0.0), (x, offset), (40, 0.0)):
                    measured[coarse, at] = (plain.delay(coarse, at), plain.delay(coarse, at) - shift)
            skew, signed, code, _ = line.worst_skew(line.Segment(table, measured), [48])
            self.assertAlmostEqual(skew, 3.5)
            self.assertEqual((round(signed, 3), code), expected)

    def test_skew_needs_the_falling_rows(self):
        with self.assertRaisesRegex(line.LineError, "no falling row"):
            line.worst_skew(line.Segment(parts()), [48])
        table = parts(fall_offset=0.0)
        del table.falling["fall_fine", 9]
        with self.assertRaisesRegex(line.LineError, "no falling row fall_fine 9"):
            line.worst_skew(line.Segment(table), [48])
        with self.assertRaisesRegex(line.LineError, "no finite"):
            line.worst_skew(line.Segment(parts(fall_offset=0.0), {(2, 5): (80.0, float("nan"))}), [48])

    def test_unmeasured_carry_fails(self):
        table = parts(fall_offset=0.0)
        measured = {code: (line.Segment(table).delay(*code), 0.0) for code in line.required_codes([48])}
        del measured[(6, 47)]
        with self.assertRaisesRegex(line.LineError, "C 6 x 47"):
            line.figures(table, measured, Controller)


class CommandLine(Files):
    def run_main(self, arguments):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            status = line.main(arguments)
        return status, output.getvalue()

    def test_figures_printed(self):
        table = parts(fall_offset=-1.0)
        segment = line.Segment(table)
        rows = ["coarse,x,rise_ps,fall_ps"]
        for coarse, x in line.required_codes([48]):
            rows.append(f"{coarse},{x},{segment.delay(coarse, x):.3f},{segment.delay(coarse, x) - 1.0:.3f}")
        table_path = os.path.join(self.folder.name, "table.csv")
        tables.write(table, table_path)
        measured_path = self.write("\n".join(rows) + "\n", "measured.csv")
        original = line._controller_class
        line._controller_class = lambda: Controller
        try:
            status, output = self.run_main(["figures", "--table", table_path, "--measured", measured_path])
        finally:
            line._controller_class = original
        self.assertEqual(status, 0, output)
        self.assertIn("min_delay_ps = 50.000\n", output)
        self.assertIn("cal_max_step_lsb = 0.500\n", output)
        self.assertIn("edge_skew_ps = 1.000\n", output)
        self.assertIn("radixes_found = 1\n", output)

    def test_garbled_table_fails(self):
        path = os.path.join(self.folder.name, "table.csv")
        tables.write(parts(), path)
        with open(path) as handle:
            text = handle.read().replace("step,5,90.000", "step,5,ninety")
        status, output = self.run_main(["plan", "--table", self.write(text)])
        self.assertEqual(status, 1)
        self.assertIn("unparsed row", output)

    def test_table_without_falling_rows_fails(self):
        measured = {(15, 256): (294.0, 295.0)}
        with self.assertRaisesRegex(line.LineError, "no falling delay"):
            line.figures(parts(), measured, Controller)

    def test_missing_controller_fails(self):
        original = line._controller_class

        def missing():
            raise line.LineError("the controller model ks_model.control cannot be imported (test)")
        line._controller_class = missing
        try:
            status, output = self.run_main(["check"])
        finally:
            line._controller_class = original
        self.assertEqual(status, 1)
        self.assertIn("cannot be imported", output)


if __name__ == "__main__":
    unittest.main()


def figure_text(**changes):
    figures = {"min_delay_ps": 42.6, "max_delay_ps": 299.3, "cal_min_step_ps": -0.2, "cal_max_step_lsb": 2.3,
               "edge_skew_ps": 2.2, "edge_skew_signed_ps": -2.2, "edge_skew_coarse": 15, "edge_skew_x": 63,
               "edge_skew_measured": 0, "headroom_ps": 23.1, "mux_offset_ps": -0.055, "mux_offset_lsb": -0.103,
               "sixteen_loads_lsb": -0.42, "radix_min": 43}
    figures.update(changes)
    return "line: C1  2 at 0.02 of the pair\n" + "".join(f"{name} = {value}\n" for name, value in figures.items())


class Worse(Files):
    def both(self, first, second):
        return {"156": line.read_figures(self.write(figure_text(**first), "f156.txt")),
                "312": line.read_figures(self.write(figure_text(**second), "f312.txt"))}

    def test_known_answer(self):
        result = line.worse(self.both({"min_delay_ps": 42.6, "max_delay_ps": 299.3, "headroom_ps": 23.1},
                                      {"min_delay_ps": 42.8, "max_delay_ps": 298.9, "headroom_ps": 22.0}))
        self.assertEqual(result["min_delay_ps"], (42.8, "312"))
        self.assertEqual(result["max_delay_ps"], (298.9, "312"))
        self.assertEqual(result["headroom_ps"], (23.1, "156"))

    def test_both_orders(self):
        low = {"cal_min_step_ps": -0.4, "cal_max_step_lsb": 2.1, "edge_skew_ps": 2.0, "edge_skew_coarse": 3, "edge_skew_x": 40}
        high = {"cal_min_step_ps": -0.1, "cal_max_step_lsb": 2.6, "edge_skew_ps": 3.1, "edge_skew_coarse": 15, "edge_skew_x": 63}
        for first, second, tags in ((low, high, ("156", "312")), (high, low, ("312", "156"))):
            result = line.worse(self.both(first, second))
            self.assertEqual(result["cal_min_step_ps"], (-0.4, tags[0]))
            self.assertEqual(result["cal_max_step_lsb"], (2.6, tags[1]))
            self.assertEqual(result["edge_skew_ps"], (3.1, tags[1]))
            self.assertEqual(result["edge_skew_coarse"], (15, tags[1]))
            self.assertEqual(result["edge_skew_x"], (63, tags[1]))

    def test_offset_and_loads_by_size(self):
        result = line.worse(self.both({"mux_offset_ps": 0.02, "mux_offset_lsb": 0.04, "sixteen_loads_lsb": -0.3},
                                      {"mux_offset_ps": -0.06, "mux_offset_lsb": -0.11, "sixteen_loads_lsb": 0.05}))
        self.assertEqual(result["mux_offset_lsb"], (-0.11, "312"))
        self.assertEqual(result["mux_offset_ps"], (-0.06, "312"))
        self.assertEqual(result["sixteen_loads_lsb"], (-0.3, "156"))
        result = line.worse(self.both({"sixteen_loads_lsb": 0.2}, {"sixteen_loads_lsb": -0.4}))
        self.assertEqual(result["sixteen_loads_lsb"], (0.2, "156"))

    def test_whole_numbers_stay_whole(self):
        figures = line.read_figures(self.write(figure_text(), "f.txt"))
        self.assertEqual(figures["radix_min"], 43)
        self.assertIsInstance(figures["radix_min"], int)

    def test_missing_and_garbled_fail(self):
        with self.assertRaisesRegex(line.LineError, "no edge_skew_ps"):
            line.read_figures(self.write(figure_text().replace("edge_skew_ps = 2.2\n", ""), "f.txt"))
        with self.assertRaisesRegex(line.LineError, "no number"):
            line.read_figures(self.write(figure_text(edge_skew_ps="fast"), "f.txt"))
        with self.assertRaisesRegex(line.LineError, "neither a figure"):
            line.read_figures(self.write(figure_text() + "Traceback (most recent call last):\n", "f.txt"))
        with self.assertRaisesRegex(line.LineError, "twice"):
            line.read_figures(self.write(figure_text() + "edge_skew_ps = 2.5\n", "f.txt"))
        with self.assertRaises(line.LineError):
            line.read_figures(os.path.join(self.folder.name, "absent.txt"))
        with self.assertRaisesRegex(line.LineError, "156 ps pulse"):
            line.worse({"312": line.read_figures(self.write(figure_text(), "f.txt"))})

    def test_command_prints_both_and_the_worse(self):
        first = self.write(figure_text(min_delay_ps=42.6), "f156.txt")
        second = self.write(figure_text(min_delay_ps=42.9, edge_skew_ps=2.9, edge_skew_signed_ps=2.9, edge_skew_measured=1),
                            "f312.txt")
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = line.main(["worse", "--figures", f"156={first}", "--figures", f"312={second}"])
        lines = output.getvalue().splitlines()
        self.assertEqual(status, 0)
        self.assertIn("min_delay_ps_156 = 42.600", lines)
        self.assertIn("min_delay_ps_312 = 42.900", lines)
        self.assertIn("min_delay_ps = 42.900", lines)
        self.assertIn("radix_min_312 = 43", lines)
        self.assertIn("line: largest edge skew 2.900 ps (rising less falling +2.900 ps) at C 15 x 63 at the 312 ps pulse, "
                      "measured", lines)
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(line.main(["worse", "--figures", f"156={first}"]), 1)
