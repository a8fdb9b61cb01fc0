import os
import tempfile
import unittest

import context
from ks_model import tables


def write_text(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def table_text(skip=None, extra="", replace=None):
    lines = ["# kiel-strobe segment table, corner tt, test", "part,index,delay_ps"]
    for c in range(16):
        lines.append(f"coarse,{c},{50 + 12 * c}")
    for k in range(8):
        lines.append(f"step,{k},{50 + 8 * k}")
    for f in range(17):
        lines.append(f"fine,{f},{50 + 0.5 * f}")
    lines.append("half,1,50.25")
    lines = [line for line in lines if line != skip]
    if replace:
        lines = [replace[1] if line == replace[0] else line for line in lines]
    return "\n".join(lines) + "\n" + extra


class Reader(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def read(self, text):
        return tables.read(write_text(self.folder.name, "table.csv", text))

    def test_known_answer(self):
        table = self.read(table_text())
        self.assertEqual(table.corner, "tt")
        self.assertAlmostEqual(table.raw(3, 2, 5, 1), 50 + 36 + 16 + 2.5 + 0.25)
        self.assertAlmostEqual(table.raw(0, 0, 0, 0), 50)

    def test_missing_index(self):
        with self.assertRaisesRegex(tables.TableError, "no row step,7"):
            self.read(table_text(skip="step,7,106"))

    def test_missing_part(self):
        with self.assertRaisesRegex(tables.TableError, "no row half,1"):
            self.read(table_text(skip="half,1,50.25"))

    def test_duplicate(self):
        with self.assertRaisesRegex(tables.TableError, "duplicate"):
            self.read(table_text(extra="fine,3,51.5\n"))

    def test_garbled_value(self):
        with self.assertRaisesRegex(tables.TableError, "unparsed"):
            self.read(table_text(replace=("coarse,4,98", "coarse,4,9x8")))
        with self.assertRaisesRegex(tables.TableError, "positive"):
            self.read(table_text(replace=("coarse,4,98", "coarse,4,nan")))
        with self.assertRaisesRegex(tables.TableError, "three fields"):
            self.read(table_text(replace=("coarse,4,98", "coarse,4")))

    def test_index_outside_part(self):
        with self.assertRaisesRegex(tables.TableError, "outside"):
            self.read(table_text(extra="coarse,16,300\n"))

    def test_missing_header(self):
        with self.assertRaisesRegex(tables.TableError, "header"):
            self.read(table_text().replace("part,index,delay_ps\n", ""))

    def test_falling_rows_kept(self):
        table = self.read(table_text(extra="fall_coarse,0,47.0\n"))
        self.assertEqual(table.falling["fall_coarse", 0], 47.0)

    def test_hand_typed_cases(self):
        table = tables.read(context.case("segment_tt.csv"))
        self.assertAlmostEqual(table.tmin, 49.3)
        self.assertAlmostEqual(table.coarse[15], 216.94, places=2)


def partial_text(coarse_top=5, steps=2):
    lines = ["# kiel-strobe segment table, corner ff_cold, coarse rows 0 to 5 and steps 0 and 1 only",
             "part,index,delay_ps"]
    lines += [f"coarse,{c},{50 + 12 * c}" for c in range(coarse_top + 1)]
    lines += [f"step,{k},{50 + 8 * k}" for k in range(steps)]
    lines += [f"fine,{f},{50 + 0.5 * f}" for f in range(17)]
    lines.append("half,1,50.25")
    return "\n".join(lines) + "\n"


class Partial(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def path(self, text):
        return write_text(self.folder.name, "partial.csv", text)

    def test_refused_unless_asked(self):
        with self.assertRaisesRegex(tables.TableError, "no row coarse,6"):
            tables.read(self.path(partial_text()))

    def test_codes_inside(self):
        table = tables.read(self.path(partial_text()), partial=True)
        self.assertEqual((table.coarse_top, table.step_top), (5, 1))
        self.assertAlmostEqual(table.raw(5, 1, 15, 1), 50 + 60 + 8 + 7.5 + 0.25)
        self.assertTrue(table.covers(5, 1, 16, 1))
        self.assertFalse(table.covers(6, 0, 0, 0))
        self.assertFalse(table.covers(0, 2, 0, 0))

    def test_codes_outside_fail(self):
        table = tables.read(self.path(partial_text()), partial=True)
        with self.assertRaisesRegex(tables.TableError, "outside the measured part"):
            table.raw(6, 0, 0, 0)
        with self.assertRaisesRegex(tables.TableError, "outside the measured part"):
            table.raw(2, 2, 0, 0)

    def test_too_short(self):
        with self.assertRaisesRegex(tables.TableError, "coarse,0 to coarse,4"):
            tables.read(self.path(partial_text(coarse_top=3)), partial=True)
        with self.assertRaisesRegex(tables.TableError, "step,0 to step,1"):
            tables.read(self.path(partial_text(steps=1)), partial=True)

    def test_gap_fails(self):
        text = partial_text().replace("coarse,2,74\n", "")
        with self.assertRaisesRegex(tables.TableError, "coarse,0 to coarse,4"):
            tables.read(self.path(text), partial=True)

    def test_memory_outside_is_zero(self):
        table = tables.read(self.path(partial_text()), partial=True)
        mem = os.path.join(self.folder.name, "plant.mem")
        self.assertEqual(tables.write_mem(table, mem), 4352)
        words = tables.read_mem(mem)
        self.assertEqual(words[((5 * 8 + 1) * 17 + 16) * 2], round(table.raw(5, 1, 16, 0) * 1000))
        self.assertEqual(words[((6 * 8 + 0) * 17 + 0) * 2], 0)
        self.assertEqual(words[((1 * 8 + 2) * 17 + 3) * 2 + 1], 0)


class Codes(unittest.TestCase):
    def test_split(self):
        self.assertEqual(tables.split(100, 46), (2, 8))
        self.assertEqual(tables.split(15 * 46 + 200, 46), (15, 200))
        with self.assertRaises(ValueError):
            tables.split(15 * 46 + 257, 46)

    def test_segment_code(self):
        self.assertEqual(tables.segment_code(2, 71), (2, 2, 3, 1))
        self.assertEqual(tables.segment_code(15, 256), (15, 7, 16, 0))
        self.assertEqual(tables.segment_code(1, 32), (1, 1, 0, 0))


class Memory(unittest.TestCase):
    def test_round_trip(self):
        table = tables.synth(49.3, 12.1, 8.49, 0.503, 0.242, cell_errors=(0, -1, 0, 2))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "plant.mem")
            self.assertEqual(tables.write_mem(table, path), 4352)
            words = tables.read_mem(path)
            with open(path) as handle:
                first = handle.readline()
        self.assertEqual(first, "0c094\n")
        for c, k, f, h in [(0, 0, 0, 0), (5, 3, 7, 1), (15, 7, 16, 0), (8, 0, 16, 1)]:
            index = ((c * 8 + k) * 17 + f) * 2 + h
            self.assertEqual(words[index], round(table.raw(c, k, f, h) * 1000))
        self.assertEqual(words[((5 * 8 + 3) * 17 + 7) * 2 + 1],
                         round((49.3 + 12.1 + 48.4 + 3 * 8.49 + 7 * 0.503 + 0.242) * 1000))

    def test_short_memory_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_text(folder, "short.mem", "0c094\n" * 4351)
            with self.assertRaises(tables.TableError):
                tables.read_mem(path)


class Synthetic(unittest.TestCase):
    def test_cells_and_errors(self):
        table = tables.synth(50, 10, 8, 0.5, cell_errors=(0.1, 0.2, 0.4, 0.8),
                             step_errors=[0, 1, 0, 0, 0, 0, 0])
        self.assertAlmostEqual(table.coarse[5], 50 + 50 + 0.1 + 0.4)
        self.assertAlmostEqual(table.coarse[15], 50 + 150 + 1.5)
        self.assertAlmostEqual(table.step[3], 50 + 25)
        self.assertAlmostEqual(table.half, 50.25)

    def test_written_table_reads_back(self):
        table = tables.synth(50, 10, 8, 0.5, coarse_errors=[0] * 15 + [-3])
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "synth.csv")
            tables.write(table, path)
            again = tables.read(path)
        self.assertAlmostEqual(again.coarse[15], 197)
        self.assertEqual(list(again.rows()), list(table.rows()))


if __name__ == "__main__":
    unittest.main()


class Committed(unittest.TestCase):
    # the tables that make tables writes for the logic bench, the supply bench and the plots
    def test_every_corner_at_both_pulses(self):
        folder = os.path.join(context.ROOT, "model", "tables")
        for corner in ("tt", "ss_hot", "ff_cold"):
            fine = {}
            for pulse in ("156", "312"):
                path = os.path.join(folder, f"{corner}_{pulse}.csv")
                with open(path) as handle:
                    self.assertTrue(handle.readline().startswith("# generated by make tables"))
                table = tables.read(path)
                self.assertEqual(table.corner, corner)
                fine[pulse] = table.fine[16] - table.fine[0]
            # the loads charge longer at the longer pulse
            self.assertGreater(fine["312"], fine["156"])
        self.assertEqual(sorted(name for name in os.listdir(folder) if name.endswith(".csv")),
                         sorted(f"{corner}_{pulse}.csv" for corner in ("tt", "ss_hot", "ff_cold")
                                for pulse in ("156", "312")))
