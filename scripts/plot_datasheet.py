"""Datasheet plots from one signoff sim run of the dcsweep, noise and trim benches at tt."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def columns(path, count):
    """wrdata writes a scale column before each vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def dc_transfer(runs, out, label):
    log = (runs / "dcsweep" / "tt" / "run.log").read_text()
    rows = re.findall(r"point (\S+) nA, readout (\S+) mV", log)
    if len(rows) != 8:
        raise ValueError(f"dcsweep: {len(rows)} points, expected 8")
    current_na, readout_mv = np.array(rows, float).T
    error_pct_fs = (readout_mv - 0.1 * current_na) / 500 * 100

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.4), dpi=100, sharex=True)
    upper.loglog(current_na, readout_mv, "o-", label="V(OUT) - V(VCM)")
    upper.loglog(current_na, 0.1 * current_na, "--", label="100 kOhm x I")
    upper.set_ylabel("readout (mV)")
    upper.legend()
    upper.grid(True, which="both", alpha=0.3)
    upper.set_title(f"DC transfer, code 32, tt, core extracted, run {label}", fontsize="medium")
    lower.semilogx(current_na, error_pct_fs, "o-")
    lower.set_xlabel("sensor current (nA)")
    lower.set_ylabel("error (%FS of 0.5 V)")
    lower.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "dc_transfer.png")


def noise_spectrum(runs, out, label):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for temp in (27, 70):
        frequency, (density,) = columns(runs / "noise" / f"tt_temp_{temp}" / "noise_spectrum.txt", 1)
        axes.loglog(frequency, density * 1e12, label=f"{temp} C")
    axes.axvspan(1, 10, alpha=0.15, label="1 to 10 Hz band")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input current noise (pA/rtHz)")
    axes.set_title(f"Input noise, 1 uA, Rw 500 kOhm, tt, core extracted, run {label}", fontsize="medium")
    axes.legend()
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "noise_spectrum.png")


def trim_search(runs, out, label):
    """Search A from its own run, and search B from the run that raced through A on a fast clock."""
    folder = runs / "trim" / "tt"
    time_a, (ce, output, tap_a, tref_a, tmode, strobe, _, done_a, code_a, _) = columns(folder / "search_wave_a.txt", 10)
    time_b, (_, _, tap_b, tref_b, _, _, _, done_b, code_b, swap_b) = columns(folder / "search_wave_b.txt", 10)
    supply = max(tmode.max(), 1e-9)
    swapped = swap_b > supply / 2
    time_a, time_b = time_a * 1e6, time_b * 1e6
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6, 5.5), dpi=100, sharex=True)
    upper.plot(time_a, ce, label="CE")
    upper.plot(time_a, output, label="OUT")
    upper.set_ylabel("V")
    upper.legend(loc="lower right")
    upper.grid(True, alpha=0.3)
    upper.set_title(f"Trim searches, tester 4 uA, 1 MHz clock, tt, core extracted, run {label}", fontsize="medium")
    middle.plot(time_a, (tap_a - tref_a) * 1e3, label="search A")
    middle.plot(time_b[swapped], (tap_b - tref_b)[swapped] * 1e3, label="search B")
    middle.set_ylim(-25, 25)
    middle.set_ylabel("tap - TREF (mV)")
    middle.legend(loc="lower right", fontsize="small")
    middle.grid(True, alpha=0.3)
    lower.step(time_a, code_a, where="post", label="code, search A")
    lower.step(time_b[swapped], code_b[swapped], where="post", label="code, search B")
    lower.plot(time_a, 66 + 8 * strobe / supply, label="cmp_clk")
    lower.plot(time_b, 78 + 8 * done_b / supply, label="done")
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    lower.legend(loc="center right", fontsize="small")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "trim_search.png")


def main(runs, out, label):
    runs, out = Path(runs), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    dc_transfer(runs, out, label)
    noise_spectrum(runs, out, label)
    trim_search(runs, out, label)


if __name__ == "__main__":
    main(*sys.argv[1:4])
