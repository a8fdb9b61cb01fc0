"""Tuning curves of one segment: raw and calibrated code-to-delay at each corner.

Reads the segment tables of the 156.25 ps low pulse (3.2 GHz) that `make tables` writes
(model/tables/CORNER_156.csv, schematic) and writes a PNG. The raw curve counts the code as binary, C*64 + x with x in half fine
steps; the calibrated curve is L = C*U + x with U from the table's own unit and fine step.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
from ks_model import tables  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")


def radix(table):
    unit = (table.raw(15, 0, 0, 0) - table.raw(0, 0, 0, 0)) / 15
    fine = (table.raw(0, 0, 16, 0) - table.raw(0, 0, 0, 0)) / 16
    return int(round(unit / (fine / 2)))


def raw_curve(table):
    codes, delays = [], []
    for coarse in range(16):
        for x in range(64):
            codes.append(coarse * 64 + x)
            delays.append(table.raw(*tables.segment_code(coarse, x)))
    return codes, delays


def calibrated_curve(table, u):
    codes = list(range(tables.top_code(u) + 1))
    return codes, [table.delay(code, u) for code in codes]


def main(folder, image):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for corner in CORNERS:
        path = Path(folder) / f"{corner}_156.csv"
        table = tables.read(path)
        u = radix(table)
        left.plot(*raw_curve(table), lw=0.8, label=corner)
        right.plot(*calibrated_curve(table, u), lw=0.8, label=f"{corner}, U = {u}")
    left.set_title("raw, code C*64 + x (first 64 x of each C)", fontsize=8)
    right.set_title("calibrated, L = C*U + x", fontsize=8)
    for axis in (left, right):
        axis.set_xlabel("code")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    left.set_ylabel("segment delay (ps, schematic)")
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: tuning_curves.py TABLE_FOLDER IMAGE.png")
    main(*sys.argv[1:])
