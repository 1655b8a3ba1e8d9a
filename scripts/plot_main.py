"""DC sweep and voltammetry plots from a run of the dcsweep and cv benches."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def dc_points(log):
    rows = re.findall(r"point (\S+) nA, readout (\S+) mV", log.read_text())
    if not rows:
        raise ValueError(f"{log}: no DC sweep points")
    return np.array(rows, float).T


def main(runs, out):
    runs, out = Path(runs), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    current_na, readout_mv = dc_points(runs / "dcsweep" / "tt" / "run.log")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.loglog(current_na, readout_mv, "o-", label="V(OUT) - V(VCM)")
    axes.loglog(current_na, current_na * 0.1, "--", label="100 kOhm x I")
    axes.set_xlabel("sensor current (nA)")
    axes.set_ylabel("readout (mV)")
    axes.set_title("DC sweep, schematic, tt, code 32")
    axes.legend()
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "dcsweep_tt.png")

    cycle = np.loadtxt(runs / "cv" / "tt" / "cv.txt", ndmin=2)
    vset, current, readout = cycle[:, 1], cycle[:, 3], cycle[:, 5]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(vset, current * 1e6, label="cell current")
    axes.plot(vset, readout / 100e3 * 1e6, "--", label="readout / 100 kOhm")
    axes.set_xlabel("VSET (V)")
    axes.set_ylabel("current (uA)")
    axes.set_title("Voltammetry at Rw 200 kOhm, schematic, tt")
    axes.legend()
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "cv_tt.png")


if __name__ == "__main__":
    main(*sys.argv[1:3])
