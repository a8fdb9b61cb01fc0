"""Phase noise of the strobe by source, from the noise estimate of bench model.

Reads noise.csv and command.log from the bench's run folder of one corner and writes a PNG.
The spectrum is the model's estimate from simulated sensitivities and device noise.
"""
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
from ks_model import noise  # noqa: E402

RATE_HZ = 3.2e9
COLOURS = {"inbuf": "tab:blue", "segment": "tab:red", "outbuf": "tab:green"}
NAMES = {"inbuf": "input buffer and branch", "segment": "slave segment", "outbuf": "output buffer"}


def figure_of(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", log)
    if len(found) != 1:
        raise SystemExit(f"the bench's log gives {name} {len(found)} times, not once")
    return float(found[0])


def main(run, image):
    run = Path(run)
    estimate = noise.read(run / "noise.csv")
    log = (run / "command.log").read_text()
    rj = figure_of(log, "rj_ps")
    wander = figure_of(log, "rj_wander_ps")
    if not math.isclose(estimate.jitter(wander), rj, abs_tol=1.5e-3):
        raise SystemExit(f"{run}: noise.csv and a wander of {wander} ps give {estimate.jitter(wander):.4f} ps, "
                         f"the log rj_ps = {rj}")

    frequencies = np.logspace(math.log10(noise.BAND_HZ[0]), math.log10(noise.BAND_HZ[1]), 400)
    total = np.zeros_like(frequencies)
    figure, axis = plt.subplots(figsize=(7, 5.2), dpi=100)
    for (block, kind), jitter in estimate.sources().items():
        level = noise.ssb_phase_noise(frequencies, jitter, kind, RATE_HZ)
        total += level
        label = f"{NAMES[block]}, {kind}: {jitter:.3f} ps rms"
        if jitter == 0:
            axis.plot([], [], color=COLOURS[block], label=f"{label} (not drawn)")
            continue
        axis.semilogx(frequencies, 10 * np.log10(level), color=COLOURS[block],
                      ls="-" if kind == "thermal" else "--", lw=1.1, label=label)
    path = noise.integrated_jitter_ps(frequencies, total, RATE_HZ)
    axis.semilogx(frequencies, 10 * np.log10(total), color="black", lw=1.6,
                  label=f"slave path, all device noise: {path:.3f} ps rms")
    axis.plot([], [], " ", label=f"random jitter rj_ps {rj:.3f} ps rms, with {wander:.3f} ps of code wander (not drawn)")

    axis.set_xlim(*noise.BAND_HZ)
    axis.set_xlabel("offset from the 3.2 GHz carrier (Hz)")
    axis.set_ylabel("single-sideband phase noise L(f) (dBc/Hz)")
    axis.grid(which="both", alpha=0.25)
    axis.legend(fontsize=6.5, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=2, frameon=False)
    corner = estimate.corner or run.name
    axis.set_title(f"Strobe phase noise by source at 3.2 GHz, {corner}: an estimate by the model\n"
                   "from simulated sensitivities and device noise (schematic), integrated over 10 kHz to 1.6 GHz",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(image, bbox_inches="tight")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: phase_noise.py RUN_FOLDER IMAGE.png")
    main(*sys.argv[1:])
