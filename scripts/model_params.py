"""Parameters of the real-number model, from the model bench's block runs at one corner."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

CODES = 64
BRANCHES = 6

# tester set-up of benches/model_trim.sp
TESTER_CURRENT = 4e-6
TMODE_RISE = 3e-6

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def spice_number(text):
    """A SPICE number with an optional scale suffix (1k, 1n, 2.5meg)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = SUFFIXES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def tagged_lines(path, tag, columns):
    """Rows of numbers from the lines of a log that begin with the tag."""
    return tagged_rows(Path(path).read_text(errors="replace"), tag, columns, path)


def tagged_rows(text, tag, columns, path):
    """Rows of numbers from the lines that begin with the tag; every row must be complete and finite."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != columns + 1:
            raise ValueError(f"{path}: a {tag} line needs {columns} numbers: {line.strip()!r}")
        row = [float(word) for word in words[1:]]
        if not all(map(math.isfinite, row)):
            raise ValueError(f"{path}: a {tag} line is not finite: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no {tag} lines")
    return np.array(rows)


def cell_values(include):
    """Rc and Cc of the macro benches' cell, from the .param line of benches/macro.inc."""
    found = {}
    for line in Path(include).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                found[name.lower()] = value
    if "rc" not in found or "cc" not in found:
        raise ValueError(f"{include}: no .param line with rc and cc")
    return spice_number(found["rc"]), spice_number(found["cc"])


# T-NETWORK
def read_tnet(path):
    """R_T, R1 and R3 over all codes in trim mode and in operation, and R_T at code 32 at the second temperature."""
    table = tagged_lines(path, "tnet", 5)
    second = tagged_lines(path, "tnet_second", 2)
    if len(table) != 2 * CODES or len(second) != 1:
        raise ValueError(f"{path}: expected {2 * CODES} tnet lines and one tnet_second line")
    rows = {}
    for mode, code, rt, r1, r3 in table:
        rows[(int(mode), int(code))] = (rt, r1, r3)
    if set(rows) != {(mode, code) for mode in (0, 1) for code in range(CODES)}:
        raise ValueError(f"{path}: every code must appear once in each mode")
    trim_mode = np.array([rows[(1, code)] for code in range(CODES)])
    operation = np.array([rows[(0, code)] for code in range(CODES)])
    return trim_mode, operation, float(second[0, 0]), float(second[0, 1])


def bits(codes):
    return (np.asarray(codes)[:, None] >> np.arange(BRANCHES)) & 1


def tnet_params(trim_mode, operation, temperature, second_temperature, second_rt):
    """R1, R3, the shunt leg's conductances and R_T's coefficient.

    R1 comes from the T node in both modes and R3 in operation, where the divider draws nothing
    from OUT. The shunt conductance of each run, G2 = (R_T - R1 - R3) / (R1 R3), is then fitted
    as the fixed part, six branches and the half-LSB branch (on in operation).
    """
    r1 = float(np.median(np.concatenate([trim_mode[:, 1], operation[:, 1]])))
    r3 = float(np.median(operation[:, 2]))
    rt = np.concatenate([trim_mode[:, 0], operation[:, 0]])
    shunt = (rt - r1 - r3) / (r1 * r3)
    codes = np.tile(np.arange(CODES), 2)
    half = np.repeat([0, 1], CODES)
    design = np.column_stack([np.ones(2 * CODES), bits(codes), half])
    solution, *_ = np.linalg.lstsq(design, shunt, rcond=None)
    fitted = r1 + r3 + r1 * r3 * (design @ solution)
    if second_temperature == temperature:
        raise ValueError("the second temperature must differ from the corner's")
    rt32 = operation[32, 0]
    return {
        "r1_ohm": r1,
        "r3_ohm": r3,
        "g_fixed_s": solution[0],
        **{f"g_branch_{k}": solution[1 + k] for k in range(BRANCHES)},
        "g_half_s": solution[-1],
        "rt_tc_per_k": (second_rt - rt32) / rt32 / (second_temperature - temperature),
    }, float(np.max(np.abs(fitted - rt)))


# CORE: COPY AND ELECTRODES OVER CURRENT
def core_params(path):
    sweep = tagged_lines(path, "core", 4)
    current, copy, re_error, we_error = sweep.T
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise ValueError(f"{path}: the forced currents must be positive and rising")
    trim = tagged_lines(path, "core_trim", 3)
    params = {"loop_points": len(current)}
    for k in range(len(current)):
        params[f"loop_current_{k}"] = current[k]
        params[f"copy_error_{k}"] = copy[k] / current[k] - 1
        params[f"re_error_{k}"] = re_error[k]
        params[f"we_error_{k}"] = we_error[k]
    params["copy_error_trim"] = trim[0, 1] / trim[0, 0] - 1
    return params, float(trim[0, 2])


# TIA AND REFERENCE BUFFER
DRIFT_TEMPERATURES = (0.0, 70.0)


def readout_params(path):
    """TIA offset at zero current, at the corner and at 0 and 70 C, the least-squares slope of its
    summing-node error, and the reference buffer's gain, offset and load regulation."""
    rows = tagged_lines(path, "readout", 5)
    current, error, readout, vcm_error, shunt = rows.T
    if len(rows) < 2 or current[0] != 0:
        raise ValueError(f"{path}: the first readout line must be at zero current, and one more is needed")
    points = tagged_lines(path, "vcm_point", 2)
    if len(points) != 2 or points[0, 0] == points[1, 0]:
        raise ValueError(f"{path}: expected two vcm_point lines at different TREF")
    (tref, vcm), (tref_second, vcm_second) = points
    gain = (vcm_second - vcm) / (tref_second - tref)
    drift = tagged_lines(path, "readout_temp", 2)
    if len(drift) != len(DRIFT_TEMPERATURES) or tuple(drift[:, 0]) != DRIFT_TEMPERATURES:
        raise ValueError(f"{path}: expected readout_temp lines at 0 and 70 C, in that order")
    return {
        "tia_offset_v": error[0],
        "tia_offset_0c_v": drift[0, 1],
        "tia_offset_70c_v": drift[1, 1],
        "tia_error_per_v": float(np.polyfit(readout, error, 1)[0]),
        "vcm_gain": gain,
        "vcm_offset_v": vcm - gain * tref,
        "vcm_load_ohm": float(np.polyfit(shunt, vcm_error, 1)[0]),
    }


# COMPARATOR
def cmp_params(path):
    """Tap ratio and the trip point at the tap against TREF, inputs in place and swapped."""
    ratio = tagged_lines(path, "cmp_ratio", 1)
    trip = tagged_lines(path, "cmp_trip", 2)
    trip_swap = tagged_lines(path, "cmp_trip_swap", 2)
    if len(ratio) != 1 or len(trip) != 1 or len(trip_swap) != 1:
        raise ValueError(f"{path}: expected one cmp_ratio, cmp_trip and cmp_trip_swap line each")
    return {"tap_ratio": ratio[0, 0], "cmp_offset_v": trip[0, 0], "cmp_offset_swap_v": trip_swap[0, 0]}


# TRIM-MODE TRANSIENT
def crossing(time, wave, level, after):
    """First time after `after` at which the wave reaches the level, interpolated."""
    index = np.nonzero((time > after) & (wave >= level))[0]
    if index.size == 0:
        raise ValueError(f"the wave never reaches {level:g}")
    k = index[0]
    if k == 0 or wave[k - 1] >= level:
        return float(time[k])
    return float(time[k - 1] + (level - wave[k - 1]) * (time[k] - time[k - 1]) / (wave[k] - wave[k - 1]))


def bisect(rising, target, high):
    """Where a rising function reaches the target, between 0 and high."""
    low = 0.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if rising(middle) < target else (low, middle)
    return (low + high) / 2


def cascade_time(share, tau_first, tau_second):
    """Time for an exponential step (tau_first) through a first-order lag (tau_second) to reach a share."""
    def response(t):
        if tau_second <= 0:
            return 1 - math.exp(-t / tau_first)
        if abs(tau_first - tau_second) < 1e-12 * tau_first:
            return 1 - (1 + t / tau_first) * math.exp(-t / tau_first)
        return 1 - (tau_first * math.exp(-t / tau_first) - tau_second * math.exp(-t / tau_second)) / (tau_first - tau_second)
    return bisect(response, share, 100 * (tau_first + tau_second))


def trim_params(path, ce_final, copy_final):
    """Charge time and time constants of the tester's step, as the model's equations take them.

    The copy is taken as an exponential that starts when CE reaches its diode voltage, with its
    50 % and 90 % times matched, and the tap as that exponential through one more lag, with its
    90 % time matched.
    """
    table = np.loadtxt(path, ndmin=2)
    if table.ndim != 2 or table.shape[1] != 6 or len(table) < 10 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected rows of time, CE, time, copy, time, tap")
    time, ce, copy, tap = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    ce_start = float(np.interp(TMODE_RISE, time, ce))

    # before tmode MA is driven hard on and the copy is large, so the rise starts at its dip
    low = np.nonzero((time > TMODE_RISE) & (copy < 0.2 * copy_final))[0]
    if low.size == 0:
        raise ValueError(f"{path}: the copy never falls after tmode")
    copy_50 = crossing(time, copy, 0.5 * copy_final, time[low[0]])
    copy_90 = crossing(time, copy, 0.9 * copy_final, copy_50)
    tau_copy = (copy_90 - copy_50) / math.log(5)
    start = copy_50 - tau_copy * math.log(2)
    if not (tau_copy > 0 and start > TMODE_RISE):
        raise ValueError(f"{path}: the copy does not rise after tmode")

    # the tap starts from OUT = VCM, which it reaches while CE charges, and ends at the run's end
    tap_final = float(tap[-1])
    tap_low = float(np.interp(start, time, tap))
    tap_90 = crossing(time, tap, tap_low + 0.9 * (tap_final - tap_low), start)
    delay = tap_90 - start
    if delay <= cascade_time(0.9, tau_copy, 0.0):
        tau_tap = 0.0
    else:
        tau_tap = bisect(lambda tau: cascade_time(0.9, tau_copy, tau), delay, 100 * delay)

    return {
        "ce_start_v": ce_start,
        "ce_diode_v": ce_final,
        "ce_charge_f": TESTER_CURRENT * (start - TMODE_RISE) / (ce_final - ce_start),
        "tau_copy_s": tau_copy,
        "tau_tap_s": tau_tap,
    }


# IDEAL BLOCKS
# The R_T table reads only the T-network, so the other blocks are left ideal there.
def ideal_params():
    return {
        "loop_points": 2,
        "loop_current_0": 50e-9, "copy_error_0": 0.0, "re_error_0": 0.0, "we_error_0": 0.0,
        "loop_current_1": 5e-6, "copy_error_1": 0.0, "re_error_1": 0.0, "we_error_1": 0.0,
        "copy_error_trim": 0.0,
        "tia_offset_v": 0.0, "tia_offset_0c_v": 0.0, "tia_offset_70c_v": 0.0, "tia_error_per_v": 0.0,
        "vcm_gain": 2.0, "vcm_offset_v": 0.0, "vcm_load_ohm": 0.0,
        "tap_ratio": 1 / 3, "cmp_offset_v": 0.0, "cmp_offset_swap_v": 0.0,
        "ce_start_v": 0.0, "ce_diode_v": 0.0, "ce_charge_f": 1e-12, "tau_copy_s": 0.0, "tau_tap_s": 0.0,
    }


def write_params(path, params, note):
    lines = [f"# {note}"] + [f"{key} {value:.9g}" for key, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--temp", type=float, required=True, help="corner temperature (C)")
    parser.add_argument("--step", type=float, default=50e-9, help="model step (s)")
    parser.add_argument("--cell", required=True, help="deck whose .param line holds rc and cc")
    parser.add_argument("--tnet", required=True)
    parser.add_argument("--core")
    parser.add_argument("--readout")
    parser.add_argument("--cmp")
    parser.add_argument("--trim")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv[1:])

    cell_rc, cell_cc = cell_values(args.cell)
    trim_mode, operation, second_temperature, second_rt = read_tnet(args.tnet)
    tnet, residual = tnet_params(trim_mode, operation, args.temp, second_temperature, second_rt)
    params = {"step_s": args.step, "temp_ref_c": args.temp, "cell_rc_ohm": cell_rc, "cell_cc_f": cell_cc, **tnet}

    blocks = (args.core, args.readout, args.cmp, args.trim)
    if not any(blocks):
        params.update(ideal_params())
        note = "T-network from its block run, every other block ideal"
    elif all(blocks):
        core, ce_final = core_params(args.core)
        params.update(core)
        params.update(readout_params(args.readout))
        params.update(cmp_params(args.cmp))
        copy_final = TESTER_CURRENT * (1 + core["copy_error_trim"])
        params.update(trim_params(args.trim, ce_final, copy_final))
        note = "every block from its run at the corner"
    else:
        raise SystemExit("give all four of --core, --readout, --cmp and --trim, or none")

    write_params(args.out, params, note)
    print(f"tnet_fit_ohm = {residual:.4g}")


if __name__ == "__main__":
    main(sys.argv)
