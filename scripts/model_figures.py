"""Figures of the model bench: agreement with the transistor macro, and the model's own R_T table."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import ladder_dnl  # noqa: E402
from model_params import tagged_lines  # noqa: E402

FULL_SCALE = 0.5  # V, 5 uA at 100 kOhm
CODES = 64


def read_macro(path):
    """Rw, cell current and readout of each point; every point must be in the working state."""
    rows = tagged_lines(path, "macro", 4)
    failed = rows[rows[:, 3] != 1]
    if len(failed):
        raise ValueError(f"{path}: the macro is not in the working state at Rw {', '.join(f'{rw:g}' for rw in failed[:, 0])}")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def read_model(path):
    rows = tagged_lines(path, "model_point", 2)
    return rows[:, 0], rows[:, 1]


def agreement_pct_fs(macro_rw, macro_readout, model_rw, model_readout):
    """Each point's |model - transistors| in % of full scale, matched by Rw."""
    macro_rw, model_rw = np.asarray(macro_rw, float), np.asarray(model_rw, float)
    if len(macro_rw) != len(model_rw) or len(macro_rw) == 0:
        raise ValueError(f"the sweeps differ in length: {len(macro_rw)} transistor and {len(model_rw)} model points")
    if not np.allclose(macro_rw, model_rw, rtol=1e-6):
        raise ValueError("the sweeps differ in Rw")
    return np.abs(np.asarray(model_readout, float) - np.asarray(macro_readout, float)) / FULL_SCALE * 100


def read_rt(path):
    rows = tagged_lines(path, "model_rt", 3)
    if len(rows) != CODES or not np.array_equal(rows[:, 0], np.arange(CODES)):
        raise ValueError(f"{path}: expected codes 0 to {CODES - 1} in order")
    return rows[:, 1]


def rt_figures(resistance):
    resistance = np.asarray(resistance, float)
    return {
        "dnl_lsb": ladder_dnl.worst(ladder_dnl.dnl_lsb(resistance)),
        "nonmonotonic": int(np.sum(np.diff(resistance) <= 0)),
        "mid_kohm": resistance[32] / 1e3,
    }


def main(argv):
    if len(argv) == 4 and argv[1] == "agreement":
        macro_rw, current, macro_readout = read_macro(argv[2])
        model_rw, model_readout = read_model(argv[3])
        errors = agreement_pct_fs(macro_rw, macro_readout, model_rw, model_readout)
        for rw, cell, transistor, model, error in zip(macro_rw, current, macro_readout, model_readout, errors):
            print(f"Rw {rw:9.4g} Ohm, {cell * 1e9:8.2f} nA: transistors {transistor * 1e3:9.4f} mV, model {model * 1e3:9.4f} mV, {error:.4f} %FS")
        print(f"err_pct_fs = {np.max(errors):.4g}")
    elif len(argv) == 3 and argv[1] == "rt":
        for name, value in rt_figures(read_rt(argv[2])).items():
            print(f"{name} = {value:.6g}")
    else:
        raise SystemExit("usage: model_figures.py agreement MACRO_LOG MODEL_LOG | rt MODEL_LOG")


if __name__ == "__main__":
    main(sys.argv)
