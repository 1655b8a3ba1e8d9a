"""Differential non-linearity of the trim ladder, from the ladder bench's R_T over all codes."""

import os
import sys
from pathlib import Path

import numpy as np

CODES = 64


def read_ladder(path):
    """R_T (Ohm) of every code in trim mode and in operation, from `wrdata FILE trim operation`."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape != (CODES, 4) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected {CODES} finite rows of 4 columns, found {table.shape}")
    if not np.array_equal(table[:, 0], np.arange(CODES)) or not np.array_equal(table[:, 2], np.arange(CODES)):
        raise ValueError(f"{path}: the code column must run from 0 to {CODES - 1}")
    return table[:, 1], table[:, 3]


def dnl_lsb(resistance):
    """Each step's DNL, against the mean step from the first code to the last."""
    resistance = np.asarray(resistance, float)
    if resistance.ndim != 1 or resistance.size < 3:
        raise ValueError("a ladder needs three or more codes")
    lsb = (resistance[-1] - resistance[0]) / (resistance.size - 1)
    if not lsb > 0:
        raise ValueError(f"R_T must rise from the first code to the last, found a mean step of {lsb:g}")
    return np.diff(resistance) / lsb - 1


def worst(dnl):
    """The largest |DNL|. A step that falls gives more than 1."""
    return float(np.max(np.abs(np.asarray(dnl, float))))


def main(argv):
    path = Path(argv[1] if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"], "ladder.txt"))
    trim_mode, operation = read_ladder(path)
    dnl_trim, dnl_operation = worst(dnl_lsb(trim_mode)), worst(dnl_lsb(operation))
    print(f"dnl_trim_lsb = {dnl_trim:.4g}")
    print(f"dnl_operation_lsb = {dnl_operation:.4g}")
    print(f"dnl_lsb = {max(dnl_trim, dnl_operation):.4g}")
    for code in (0, 32, 63):
        print(f"rt{code}_kohm = {operation[code] / 1e3:.6g}")
        print(f"rt{code}_tm_kohm = {trim_mode[code] / 1e3:.6g}")
    print(f"lsb_pct = {(operation[63] - operation[0]) / 63 / operation[32] * 100:.4g}")


if __name__ == "__main__":
    main(sys.argv)
