"""Figures of the model bench: agreement with the transistor macro, the model's own R_T table, and
one mismatch sample trimmed by the controller."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import ladder_dnl  # noqa: E402
from model_params import tagged_lines, tagged_rows  # noqa: E402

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


# ONE TRIMMED MISMATCH SAMPLE
READ_CURRENTS = {"50n": 50e-9, "1u": 1e-6, "4u": 4e-6, "5u": 5e-6}
DRIFT_TEMPERATURES = (0.0, 70.0)


def mismatch_figures(text, temperature, path="the model's output"):
    """Codes and flag of the trim, the comparator's trip point at the tap in both positions and
    their mean, which the swap does not cancel, R_T at each current, the zero-current output and its
    drift, and R_T at 50 nA with that zero reading subtracted, from the lines of model_mismatch_tb."""
    code = tagged_rows(text, "model_code", 4, path)
    if len(code) != 1:
        raise ValueError(f"{path}: expected one model_code line")
    code_a, code_b, code_n, flag = code[0]
    if not all(value == int(value) for value in code[0]) or flag not in (0, 1) or not 0 <= code_n <= 127:
        raise ValueError(f"{path}: model_code needs two codes, a 7-bit code and a 0 or 1 flag")

    trip = tagged_rows(text, "model_trip", 2, path)
    if len(trip) != 1:
        raise ValueError(f"{path}: expected one model_trip line")

    readings = {}
    for temp, nominal, current, readout in tagged_rows(text, "model_reading", 4, path):
        key = (temp, nominal)
        if key in readings:
            raise ValueError(f"{path}: two readings at {temp:g} C, {nominal:g} A")
        readings[key] = (current, readout)
    wanted = {(temperature, 0.0)} | {(temperature, value) for value in READ_CURRENTS.values()}
    wanted |= {(temp, 0.0) for temp in DRIFT_TEMPERATURES}
    if set(readings) != wanted:
        raise ValueError(f"{path}: readings at {sorted(readings)}, expected {sorted(wanted)}")

    zero = readings[(temperature, 0.0)][1]
    figures = {"code_a": int(code_a), "code_b": int(code_b), "code_n": int(code_n), "flag": int(flag),
               "cmp_trip_mv": trip[0, 0] * 1e3, "cmp_trip_swap_mv": trip[0, 1] * 1e3,
               "cmp_trip_mean_mv": trip[0].mean() * 1e3}
    for name, nominal in READ_CURRENTS.items():
        current, readout = readings[(temperature, nominal)]
        if not current > 0:
            raise ValueError(f"{path}: no cell current at {nominal:g} A")
        figures[f"rt_{name}_kohm"] = readout / current / 1e3
    figures["zero_mv"] = zero * 1e3
    for temp in DRIFT_TEMPERATURES:
        figures[f"zero_drift_{temp:.0f}c_mv"] = (readings[(temp, 0.0)][1] - zero) * 1e3
    current, readout = readings[(temperature, READ_CURRENTS["50n"])]
    figures["rt_50n_sub_kohm"] = (readout - zero) / current / 1e3

    # a stored code loaded after the trim, when the bench asked for one
    if any(line.split()[:1] == ["model_loaded"] for line in text.splitlines()):
        loaded = tagged_rows(text, "model_loaded", 3, path)
        code_loaded, current, readout = loaded[0]
        if len(loaded) != 1 or code_loaded != int(code_loaded) or not current > 0:
            raise ValueError(f"{path}: expected one model_loaded line with a code and a cell current")
        figures["code_loaded"] = int(code_loaded)
        figures["rt_4u_loaded_kohm"] = readout / current / 1e3
    return figures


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
    elif len(argv) == 4 and argv[1] == "mismatch":
        figures = mismatch_figures(Path(argv[2]).read_text(errors="replace"), float(argv[3]), argv[2])
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    else:
        raise SystemExit("usage: model_figures.py agreement MACRO_LOG MODEL_LOG | rt MODEL_LOG | mismatch MODEL_LOG TEMP")


if __name__ == "__main__":
    main(sys.argv)
