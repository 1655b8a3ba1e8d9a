"""Transimpedance after trim, from the readings that the trim bench takes with tmode low."""

import os
import sys
from pathlib import Path

import numpy as np

TARGET_KOHM = 100.0
ZERO_A = 1e-9  # below the 50 nA range: the open-cell reading
TRIM_A = 4e-6


def read_readings(path):
    """Rows of sensor current (A) and V(OUT) - V(VCM) (V)."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 or len(table) < 1 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected finite rows of current and voltage, found {table.shape}")
    return table[:, 0], table[:, 1]


def transimpedance_kohm(current, voltage):
    """(OUT - VCM) / I of each reading with a sensor current."""
    current, voltage = np.asarray(current, float), np.asarray(voltage, float)
    signal = current > ZERO_A
    if not np.any(signal):
        raise ValueError("no reading with a sensor current")
    return current[signal], voltage[signal] / current[signal] / 1e3


def farthest(values_kohm):
    """The value farthest from the 100 kOhm target."""
    values_kohm = np.asarray(values_kohm, float)
    return float(values_kohm[np.argmax(np.abs(values_kohm - TARGET_KOHM))])


def main(argv):
    path = Path(argv[1] if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"], "readings.txt"))
    current, voltage = read_readings(path)
    signal, values = transimpedance_kohm(current, voltage)
    for amps, kohm in zip(signal, values):
        print(f"rt_{amps * 1e9:.0f}n_kohm = {kohm:.6g}")
    print(f"rt_kohm = {farthest(values):.6g}")
    # the trim point's own current, whatever the cell's potential error makes of it
    print(f"rt_4u_kohm = {values[np.argmin(np.abs(signal - TRIM_A))]:.6g}")
    zero = np.abs(current) <= ZERO_A
    if np.any(zero):
        print(f"zero_mv = {voltage[zero][0] * 1e3:.6g}")


if __name__ == "__main__":
    main(sys.argv)
