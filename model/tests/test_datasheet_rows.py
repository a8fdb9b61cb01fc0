"""doc/datasheet_rows.py: margins against one and two bars, and inputs that must fail."""
import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("datasheet_rows", ROOT / "doc" / "datasheet_rows.py")
rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rows)
CASES = ROOT / "tests" / "cases" / "datasheet"


class Margin(unittest.TestCase):
    def test_max_bar(self):
        self.assertAlmostEqual(rows.margin({"max": 70}, 42.764), 27.236)

    def test_min_bar_missed_is_negative(self):
        self.assertAlmostEqual(rows.margin({"min": 4}, 1.25), -2.75)

    def test_two_bars_take_the_nearer_either_side(self):
        bars = {"min": -4, "max": 4}
        self.assertAlmostEqual(rows.margin(bars, -3.0), 1.0)
        self.assertAlmostEqual(rows.margin(bars, 3.5), 0.5)

    def test_reported_row_has_no_margin(self):
        self.assertIsNone(rows.margin({"stretch": True}, 1.396))

    def test_cell_marks_a_miss(self):
        text, met = rows.cell({"name": "x", "max": 4}, "5.378")
        self.assertEqual(text, "5.378, −1.378")
        self.assertFalse(met)


class Inputs(unittest.TestCase):
    def test_figures_of_a_command_log(self):
        values = rows.figures(CASES, "line", "tt")
        self.assertEqual(values, {"min_delay_ps": "42.764", "headroom_ps": "-1.250"})

    def test_garbled_figure_fails(self):
        values = rows.figures(CASES, "line", "ss_hot")
        with self.assertRaises(SystemExit):
            rows.cell({"name": "segment_min_delay", "max": 70}, values["min_delay_ps"])

    def test_missing_log_fails(self):
        with self.assertRaises(SystemExit):
            rows.figures(CASES, "line", "ff_cold")


if __name__ == "__main__":
    unittest.main()
