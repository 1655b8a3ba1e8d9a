"""Ringing left in the windows of the kick benches."""

import os
import sys
from pathlib import Path

import numpy as np

ORDER = 5
HYSTERESIS = 0.2
FLOOR = 1e-11  # last digit that wrdata writes for a node near 1 V


def read_window(path):
    """Time and named node voltages from `wrdata` with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != len(names) or len(table) < 50 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected {len(names)} finite columns and 50 or more rows, found {table.shape}")
    return table[:, 0], {name: table[:, k] for k, name in enumerate(names) if k > 0}


def residual(time, value, order=ORDER):
    """What is left of a node once a polynomial over the window is taken out."""
    span = (time[-1] - time[0]) / 2
    u = (time - time[0]) / span - 1
    return value - np.polyval(np.polyfit(u, value, order), u)


def crossings(rest, hysteresis=HYSTERESIS):
    """Zero crossings of the residual, each counted once it passes from beyond +h to beyond -h of its peak or back."""
    level = max(hysteresis * np.max(np.abs(rest)), FLOOR)
    side = 0
    count = 0
    for value in rest:
        now = 1 if value > level else -1 if value < -level else 0
        if now and side and now != side:
            count += 1
        if now:
            side = now
    return count


def ring(time, value):
    """Peak-to-peak of the residual, its crossings, their frequency and the second half's peak-to-peak against the first's."""
    rest = residual(time, value)
    middle = np.searchsorted(time, (time[0] + time[-1]) / 2)
    first = np.ptp(rest[:middle])
    second = np.ptp(rest[middle:])
    count = crossings(rest)
    frequency = count / (2 * (time[-1] - time[0]))
    return float(np.ptp(rest)), count, float(frequency), float(second / first) if first > 0 else 0.0


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"])
    files = sorted(folder.glob("kick_*.txt"))
    if not files:
        raise SystemExit(f"{folder}: no kick windows written")
    for path in files:
        time, nodes = read_window(path)
        window_us = f"{time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us"
        for name, value in nodes.items():
            pp, count, frequency, decay = ring(time, value)
            print(f"{path.stem} {name}, {window_us}: moves {np.ptp(value) * 1e6:.3g} uV, residual {pp * 1e6:.3g} uV peak-to-peak"
                  f" with {count} crossings ({frequency:.3g} Hz), second half {decay:.2f} of the first")
            print(f"ring_uv = {pp * 1e6:.6g}")
            print(f"ring_hz = {frequency:.6g}")


if __name__ == "__main__":
    main(sys.argv)
