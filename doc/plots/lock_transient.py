"""Lock transient of the transistor loop: code and phase error against time.

Reads cycles.csv, which bench loop writes into its run folder (one row per input cycle), and writes a PNG.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    columns = {name: [float(row[name]) for row in rows] for name in rows[0]}
    for name in ("time_ns", "code", "phase_error_ps", "locked"):
        if name not in columns:
            raise SystemExit(f"{path}: no column {name}")
    return columns


def main(run, image):
    data = read(Path(run) / "cycles.csv")
    # bench loop's run folder is named by its corner; a settling run's deck marks the two-run form
    corner = Path(run).resolve().name
    if corner not in ("tt", "ss_hot", "ff_cold"):
        raise SystemExit(f"{run}: the folder is not named by a corner")
    if (Path(run) / "settle.sp").exists():
        what = "settling run of the two-run form (line and divider behavioural, buffer, branches and detector on transistors)"
    else:
        what = "transistors"
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.step(data["time_ns"], data["code"], where="post", color="tab:blue")
    top.set_ylabel("code L")
    locked = [t for t, flag in zip(data["time_ns"], data["locked"]) if flag > 0.5]
    for axis in (top, bottom):
        if locked:
            axis.axvspan(locked[0], data["time_ns"][-1], color="tab:green", alpha=0.12, lw=0)
        axis.grid(alpha=0.3)
    bottom.plot(data["time_ns"], data["phase_error_ps"], ".", color="tab:red", ms=2)
    bottom.axhline(0, color="black", lw=0.6)
    bottom.set_ylabel("line - period (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"Lock transient, {corner}, 3.2 GHz after a 4 ps period step (shaded: locked)\n{what}", fontsize=7)
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: lock_transient.py RUN_FOLDER IMAGE.png")
    main(*sys.argv[1:])
