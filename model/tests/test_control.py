import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from ks_model import control  # noqa: E402
from ks_model.control import Controller  # noqa: E402


class Line:
    """The behavioural line of the Icarus cases (tests/logic/ks_line_model.sv)."""

    def __init__(self, period, t_min=40.0, ripple=0.0, ripple_phase=0.0):
        self.period = period
        self.t_min = t_min
        self.unit, self.step, self.fine, self.half = 12.0, 8.5, 0.53, 0.265
        self.ripple = ripple
        self.ripple_phase = ripple_phase

    def delay(self, code, time_ps=0.0):
        c, k, f, h = code
        segment = self.t_min + self.unit * c + self.step * k + self.fine * f + self.half * h
        turns = time_ps / 10000.0 + self.ripple_phase
        return 4.0 * segment + self.ripple * math.sin(2.0 * math.pi * turns)

    def late(self, code, time_ps=0.0):
        return int(self.delay(code, time_ps) > self.period)


def run(controller, line, edges, standby=lambda edge: 0, watch=None):
    """Closes the loop: the sample at an edge is taken under the code set at the edge before."""
    for edge in range(edges):
        time_ps = edge * 4.0 * line.period
        controller.clock(line.late(controller.segment_code(), time_ps), standby(edge))
        if watch is not None:
            watch(edge, controller)


def first_locked_edge(controller, line, edges):
    for edge in range(edges):
        controller.clock(line.late(controller.segment_code(), edge * 4.0 * line.period))
        if controller.locked:
            return edge
    return None


class CodeArithmetic(unittest.TestCase):

    def test_offset_borrow_and_carry(self):
        self.assertEqual(control.code_offset(3, 10, 45, 0), (2, 23))
        self.assertEqual(control.code_offset(3, 10, 45, 31), (3, 40))
        self.assertEqual(control.code_offset(3, 40, 45, 31), (4, 25))
        self.assertEqual(control.code_offset(3, 10, 45, 16), (3, 10))

    def test_offset_two_borrows_and_clamps(self):
        self.assertEqual(control.code_offset(3, 5, 20, 0), (1, 13))
        self.assertEqual(control.code_offset(3, 15, 20, 31), (5, 5))
        self.assertEqual(control.code_offset(15, 250, 45, 31), (15, 256))
        self.assertEqual(control.code_offset(0, 5, 45, 0), (0, 0))

    def test_up_and_down(self):
        self.assertEqual(control.code_up(2, 44, 45), (0, 3, 0))
        self.assertEqual(control.code_down(3, 0, 45), (0, 2, 44))
        self.assertEqual(control.code_up(15, 256, 45), (1, 15, 256))
        self.assertEqual(control.code_down(0, 0, 45), (1, 0, 0))

    def test_segment_code(self):
        self.assertEqual(control.segment_code(4, 77), (4, 2, 6, 1))
        self.assertEqual(control.segment_code(15, 256), (15, 7, 16, 0))


class Synchroniser(unittest.TestCase):

    def test_sample_is_used_one_edge_later(self):
        controller = Controller()
        # two reset edges, two edges of the standby synchroniser, then the ramp
        samples = {5: 1, 7: 0, 9: 1}
        states = []
        for edge in range(11):
            controller.clock(samples.get(edge, 0))
            states.append((controller.state, controller.c, controller.decision))
        self.assertEqual(states[3], ("hold", 0, None))
        self.assertEqual(states[4], ("ramp", 0, None))
        # the high sample of edge 5 is read at edge 6 and, with no low seen yet, skipped
        self.assertEqual(states[6], ("ramp", 1, 1))
        self.assertEqual(states[8], ("ramp", 2, 0))
        self.assertEqual(states[10], ("search1", 1, 1))
        self.assertEqual(controller.read(control.ADDR_C1), 2)


class Acquisition(unittest.TestCase):
    """The Icarus cases acq_3g2, acq_x1_zero and c1_one, with the same plant."""

    def acquire(self, period, t_min=40.0):
        controller = Controller()
        line = Line(period, t_min)
        edge = first_locked_edge(controller, line, 400)
        return controller, line, edge

    def test_3g2(self):
        controller, line, edge = self.acquire(312.5)
        # the Icarus case reads locked 58 edges after the third edge from reset release,
        # just before the edge updates it
        self.assertEqual(edge, 60)
        self.assertEqual((controller.read(control.ADDR_C1), controller.read(control.ADDR_X1),
                          controller.read(control.ADDR_X2), controller.u), (4, 8, 53, 45))
        self.assertIn(controller.c * controller.u + controller.x, (143, 144))
        self.assertTrue(controller.calibrated)
        self.assertFalse(controller.cal_fail)

    def test_x1_zero(self):
        controller, line, edge = self.acquire(304.5)
        self.assertEqual((controller.read(control.ADDR_C1), controller.read(control.ADDR_X1),
                          controller.u), (4, 0, 45))
        self.assertIn(controller.c * controller.u + controller.x, (135, 136))

    def test_c1_one_fails_calibration_without_wrapping(self):
        controller = Controller()
        line = Line(312.5, t_min=72.0)
        highest = []
        run(controller, line, 200, watch=lambda edge, ctl: highest.append(ctl.c))
        self.assertEqual(controller.read(control.ADDR_C1), 1)
        self.assertTrue(controller.cal_fail)
        self.assertFalse(controller.calibrated)
        self.assertEqual(controller.u, 48)
        self.assertEqual(max(highest), 1)
        self.assertTrue(controller.locked)
        self.assertFalse(controller.slave_hold)

    def test_preset_split(self):
        controller = Controller()
        controller.clock(0, 1)
        controller.write(control.ADDR_PRESET_L, 1000)
        controller.clock(0, 1)
        for address, value in ((control.ADDR_PRESET_L, 1000), (control.ADDR_PRESET_U, 60),
                               (control.ADDR_MODE, 1)):
            controller.write(address, value)
            controller.clock(0, 1)
        states = []
        for _ in range(30):
            controller.clock(0, 0)
            states.append(controller.state)
            if controller.state == "track":
                break
        self.assertEqual(states.count("load"), 16)
        self.assertEqual((controller.c, controller.x, controller.u), (15, 100, 60))


class Refinement(unittest.TestCase):

    def test_ripple_refined_within_one_fine_step(self):
        for period, quarter in [(period, quarter) for period in (312.5, 1250.0 / 3.0)
                                for quarter in range(4)]:
            quiet = Controller()
            run(quiet, Line(period), 13000)
            controller = Controller()
            line = Line(period, ripple=6.6, ripple_phase=0.25 * quarter)
            holds = []
            codes = []

            def watch(edge, ctl):
                holds.append(ctl.slave_hold)
                codes.append((ctl.c, ctl.x))

            run(controller, line, 13000, watch=watch)
            rise = holds.index(True)
            fall = rise + holds[rise:].index(False)
            self.assertEqual(fall - rise, 1 + 2 * 7 * 841 + 4)
            self.assertNotIn(True, holds[fall:])
            self.assertEqual(codes[rise], codes[rise - 1])
            self.assertNotEqual(codes[rise + 1], codes[rise])
            self.assertTrue(quiet.refined)
            self.assertLessEqual(abs(controller.u - quiet.u), 2, f"T {period} ps, phase {quarter}")
            self.assertTrue(controller.refined)
            self.assertTrue(controller.locked)

    def test_standby_during_refinement_restores_the_lock_code(self):
        controller = Controller()
        line = Line(312.5)
        codes = []
        run(controller, line, 100, watch=lambda edge, ctl: codes.append((ctl.c, ctl.x, ctl.state)))
        entry = [index for index, (c, x, state) in enumerate(codes) if state == "refine"][0]
        lock_code = codes[entry][:2]
        run(controller, line, 6, standby=lambda edge: 1)
        self.assertEqual(controller.state, "hold")
        self.assertEqual((controller.c, controller.x), lock_code)
        self.assertFalse(controller.refined)
        self.assertFalse(controller.slave_hold)


class Standby(unittest.TestCase):

    def relock(self, drift_codes):
        controller = Controller()
        line = Line(312.5)
        run(controller, line, 12500)
        self.assertTrue(controller.refined)
        run(controller, line, 10, standby=lambda edge: 1)
        line.period += drift_codes / 2.0 * 4.0 * line.fine
        states = []
        for edge in range(200):
            controller.clock(line.late(controller.segment_code()))
            states.append(controller.state)
            if controller.locked:
                return edge, states, controller, line
        return None, states, controller, line

    def test_drift_of_eight_fine_steps_each_way(self):
        for drift in (16, -16):
            edge, states, controller, line = self.relock(drift)
            self.assertIsNotNone(edge)
            self.assertIn("research", states)
            self.assertNotIn("ramp", states)
            self.assertLessEqual(edge, 40, f"drift {drift} codes")
            self.assertLess(abs(line.delay(controller.segment_code()) - line.period), 2.2)

    def test_drift_outside_the_window(self):
        edge, states, controller, line = self.relock(40)
        self.assertIn("research", states)
        self.assertIn("ramp", states)
        self.assertIsNotNone(edge)


class Reacquire(unittest.TestCase):
    """reacquire arms the next standby exit, and only a preset write restarts the loop."""

    def locked_and_refined(self, period):
        controller = Controller()
        line = Line(period)
        run(controller, line, 12500)
        self.assertTrue(controller.refined)
        self.assertTrue(controller.locked)
        return controller, line

    def exit_standby(self, controller, line, edges=400):
        states = []
        for edge in range(edges):
            controller.clock(line.late(controller.segment_code()))
            states.append(controller.state)
            if controller.locked:
                return edge, states
        return None, states

    def rate_change(self, write_before):
        controller, line = self.locked_and_refined(625.0)
        if write_before:
            controller.write(control.ADDR_MODE, 2)
            states = []
            run(controller, line, 40, watch=lambda edge, ctl: states.append((ctl.state, ctl.locked)))
            self.assertEqual(set(states), {("track", True)})
            self.assertEqual(controller.read(control.ADDR_MODE), 2)
        run(controller, line, 4, standby=lambda edge: 1)
        line.period = 312.5
        if not write_before:
            controller.write(control.ADDR_MODE, 2)
        run(controller, line, 6, standby=lambda edge: 1)
        self.assertEqual(controller.read(control.ADDR_MODE), 2)

        edge, states = self.exit_standby(controller, line)
        self.assertIsNotNone(edge)
        self.assertIn("ramp", states)
        self.assertNotIn("research", states)
        self.assertLessEqual(edge, 96)
        self.assertEqual(controller.read(control.ADDR_MODE), 0)
        # one period of the new rate, never two
        self.assertLess(abs(line.delay(controller.segment_code()) - 312.5), 2.2)

        # the next exit re-searches a drift of eight fine steps
        run(controller, line, 12500)
        self.assertTrue(controller.refined)
        run(controller, line, 10, standby=lambda edge: 1)
        line.period += 8 * 4.0 * line.fine
        edge, states = self.exit_standby(controller, line)
        self.assertIsNotNone(edge)
        self.assertIn("research", states)
        self.assertNotIn("ramp", states)
        self.assertLessEqual(edge, 40)
        self.assertLess(abs(line.delay(controller.segment_code()) - line.period), 2.2)

    def test_written_before_standby(self):
        self.rate_change(write_before=True)

    def test_written_in_standby(self):
        self.rate_change(write_before=False)

    def test_bit_written_with_the_exit_waits_for_the_next(self):
        controller, line = self.locked_and_refined(312.5)
        run(controller, line, 4, standby=lambda edge: 1)
        # the hold state decides on the first edge after the synchronised standby falls
        controller.clock(0, 0)
        controller.clock(0, 0)
        controller.write(control.ADDR_MODE, 2)
        controller.clock(line.late(controller.segment_code()), 0)
        self.assertEqual(controller.state, "research")
        self.assertEqual(controller.read(control.ADDR_MODE), 2)
        run(controller, line, 100)
        self.assertTrue(controller.locked)
        run(controller, line, 4, standby=lambda edge: 1)
        edge, states = self.exit_standby(controller, line)
        self.assertIn("ramp", states)
        self.assertEqual(controller.read(control.ADDR_MODE), 0)

    def test_preset_write_restarts_at_once(self):
        controller, line = self.locked_and_refined(312.5)
        controller.write(control.ADDR_PRESET_L, 150)
        controller.clock(line.late(controller.segment_code()))
        controller.write(control.ADDR_MODE, 3)
        controller.clock(line.late(controller.segment_code()))
        self.assertEqual(controller.state, "hold")
        self.assertFalse(controller.locked)
        controller.clock(line.late(controller.segment_code()))
        self.assertEqual(controller.state, "load")
        # the preset load is the restart that clears reacquire
        self.assertEqual(controller.read(control.ADDR_MODE), 1)

    def test_clearing_the_preset_does_not_restart(self):
        controller = Controller(mode_preset=True, preset_l=143, preset_u=45)
        line = Line(312.5)
        run(controller, line, 200)
        self.assertTrue(controller.locked)
        controller.write(control.ADDR_MODE, 0)
        states = []
        run(controller, line, 40, watch=lambda edge, ctl: states.append(ctl.state))
        self.assertEqual(set(states), {"track"})
        self.assertTrue(controller.locked)
        # a preset load leaves calibrated clear, so the next exit acquires in full
        run(controller, line, 4, standby=lambda edge: 1)
        edge, states = self.exit_standby(controller, line)
        self.assertIn("ramp", states)


class LatchControls(unittest.TestCase):

    def test_latch_open_falls_one_edge_after_tracking_starts(self):
        controller = Controller()
        line = Line(312.5)
        seen = []
        run(controller, line, 12500,
            watch=lambda edge, ctl: seen.append((ctl.state, ctl.latch_open, ctl.slave_hold,
                                                 ctl.c, ctl.x)))
        starts = [index for index in range(1, len(seen))
                  if seen[index][0] == "track" and seen[index - 1][0] not in ("track", "refine")]
        self.assertEqual(len(starts), 1)
        start = starts[0]
        self.assertNotEqual(seen[start][3:], seen[start - 1][3:])
        self.assertTrue(seen[start][1])
        self.assertFalse(seen[start + 1][1])
        self.assertEqual(seen[start + 1][3:], seen[start][3:])
        for state, latch_open, slave_hold, c, x in seen:
            self.assertEqual(slave_hold, state == "refine")
            if state not in ("track", "refine"):
                self.assertTrue(latch_open)


class Trace(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_trace_lines(self):
        path = self.write("0\n0 0\n# comment\n1 0\n0\n0\n1\n")
        out = io.StringIO()
        control.trace(control.read_samples(path), out)
        lines = out.getvalue().splitlines()
        self.assertEqual(len(lines), 6)
        self.assertEqual(lines[0], "0 0 0 48 hold 0")
        self.assertEqual(lines[4], "4 0 0 48 ramp 0")

    def test_garbled_files_fail(self):
        for text in ("0\n2\n", "0\nx\n", "0 0 0\n", "", "# nothing\n"):
            path = self.write(text)
            with self.assertRaises(ValueError):
                control.read_samples(path)
            with contextlib.redirect_stderr(io.StringIO()) as errors:
                self.assertEqual(control.main(["--trace", path]), 1)
            self.assertIn(path, errors.getvalue())

    def test_missing_file_fails(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(control.main(["--trace", "/nonexistent/samples.txt"]), 1)


if __name__ == "__main__":
    unittest.main()
