"""The model's parameters at one mismatch seed: the corner's block-run parameters with the
mismatch-bound ones replaced by those measured in the whole macro at that seed."""

import math
import sys
from pathlib import Path

from model_params import tagged_lines, write_params

TREF_V = 0.4
BRANCHES = 6
CODE_MID = 32
DRIFT_TEMPERATURES = (0.0, 70.0)


def read_params(path):
    """Key and value of each line of a parameter file, comments left out."""
    params = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2 or words[0] in params:
            raise ValueError(f"{path}: unreadable or repeated line {line!r}")
        value = float(words[1])
        if not math.isfinite(value):
            raise ValueError(f"{path}: {words[0]} is not finite")
        params[words[0]] = value
    return params


def conductance(slope, base):
    """Shunt conductance whose transimpedance gives this trim-mode slope, TIA gain error and copy included."""
    r1, r3 = base["r1_ohm"], base["r3_ohm"]
    value = (slope / (1 + base["copy_error_trim"]) - r1 - r3) / (r1 * r3)
    for _ in range(3):
        noise_gain = 1 + r3 * value
        rt = slope * (1 - noise_gain * base["tia_error_per_v"]) / (1 + base["copy_error_trim"])
        value = (rt - r1 - r3) / (r1 * r3)
    return value


def seed_params(log, base):
    """Replacements for the branch conductances, tap ratio, comparator trips, TIA offset, VCM offset
    and the copy error in operation."""
    rows = tagged_lines(log, "seed_branch", 3)
    branches = {(int(code), int(half)): slope for code, half, slope in rows}
    wanted = {(0, 0), (0, 1)} | {(1 << k, 0) for k in range(BRANCHES)}
    if set(branches) != wanted or len(branches) != len(rows):
        raise ValueError(f"{log}: expected one seed_branch line for each of {sorted(wanted)}")
    fixed = conductance(branches[0, 0], base)
    replaced = {"g_fixed_s": fixed, "g_half_s": conductance(branches[0, 1], base) - fixed}
    for k in range(BRANCHES):
        replaced[f"g_branch_{k}"] = conductance(branches[1 << k, 0], base) - fixed

    ratio = tagged_lines(log, "seed_ratio", 1)
    trips = tagged_lines(log, "seed_trip", 4)
    if len(ratio) != 1 or [row[0] for row in trips] != [0, 1]:
        raise ValueError(f"{log}: expected one seed_ratio line and seed_trip lines for swap 0 and 1")
    replaced["tap_ratio"] = ratio[0, 0]
    replaced["cmp_offset_v"] = trips[0, 1]
    replaced["cmp_offset_swap_v"] = trips[1, 1]

    # the zero reading is the TIA offset times its noise gain at code 32
    corner = tagged_lines(log, "seed_zero_corner", 2)
    drift = tagged_lines(log, "seed_zero_temp", 3)
    if len(corner) != 1 or tuple(drift[:, 0]) != DRIFT_TEMPERATURES:
        raise ValueError(f"{log}: expected one seed_zero_corner line and seed_zero_temp lines at 0 and 70 C")
    mid = fixed + sum(replaced[f"g_branch_{k}"] for k in range(BRANCHES) if CODE_MID >> k & 1)
    noise_gain = 1 + base["r3_ohm"] * mid
    scale = (1 - noise_gain * base["tia_error_per_v"]) / noise_gain
    replaced["tia_offset_v"] = corner[0, 0] * scale
    replaced["tia_offset_0c_v"] = drift[0, 1] * scale
    replaced["tia_offset_70c_v"] = drift[1, 1] * scale
    replaced["vcm_offset_v"] = 2 * TREF_V + corner[0, 1] - base["vcm_gain"] * TREF_V

    # copy in operation: the readout above the zero reading, through the model's R_T at code 32
    rt_mid = base["r1_ohm"] + base["r3_ohm"] + base["r1_ohm"] * base["r3_ohm"] * mid
    copy = tagged_lines(log, "seed_copy", 3)
    points = int(base["loop_points"])
    currents = [base[f"loop_current_{k}"] for k in range(points)]
    if len(copy) != points or not all(math.isclose(set_current, current, rel_tol=1e-3)
                                      for set_current, current in zip(copy[:, 0], currents)):
        raise ValueError(f"{log}: expected one seed_copy line at each of the base's {points} loop currents, in order")
    for k, (_, cell, readout) in enumerate(copy):
        if not cell > 0:
            raise ValueError(f"{log}: no cell current at {currents[k]:g} A")
        replaced[f"copy_error_{k}"] = (readout - corner[0, 0]) * (1 - noise_gain * base["tia_error_per_v"]) / (rt_mid * cell) - 1
    return replaced


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: model_seed.py BASE_PARAMS SEED_LOG OUT_PARAMS")
    base = read_params(argv[1])
    replaced = seed_params(argv[2], base)
    missing = sorted(set(replaced) - set(base))
    if missing:
        raise ValueError(f"{argv[1]} lacks {', '.join(missing)}")
    base.update(replaced)
    write_params(argv[3], base, "block runs at the corner, mismatch-bound keys from the whole macro at the seed")


if __name__ == "__main__":
    main(sys.argv)
