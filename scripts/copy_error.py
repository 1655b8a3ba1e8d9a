"""Mirror copy error from the copy bench's sweep."""

import os
import sys
from pathlib import Path

import numpy as np


def read_sweep(path):
    """I_in and I_copy from `wrdata FILE iin icopy`: columns scale, iin, scale, icopy."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 4 or len(table) < 2:
        raise ValueError(f"{path}: expected 4 columns and 2 or more rows, found {table.shape}")
    current_in, current_copy = table[:, 1], table[:, 3]
    if not np.all(np.isfinite(table)) or np.any(current_in <= 0):
        raise ValueError(f"{path}: the forced current must be finite and positive")
    return current_in, current_copy


def copy_error_pct(current_in, current_copy):
    """Signed error of each point, in % of the forced current."""
    current_in, current_copy = np.asarray(current_in, float), np.asarray(current_copy, float)
    if current_in.shape != current_copy.shape or current_in.size == 0:
        raise ValueError("the two currents need the same, non-zero length")
    return (current_copy - current_in) / current_in * 100


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, float)
    return float(errors[np.argmax(np.abs(errors))])


def main(argv):
    path = Path(argv[1] if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"], "copy.txt"))
    errors = copy_error_pct(*read_sweep(path))
    print(f"err_max_pct = {abs(worst(errors)):.6g}")
    print(f"err_signed_pct = {worst(errors):.6g}")


if __name__ == "__main__":
    main(sys.argv)
