"""The model against the transistor trim at one mismatch seed, on continuous figures: each swap
position's trip at the tap, and R_T at 4 uA at the transistors' own stored code."""

import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
TRANSISTOR_KEYS = ("code_a", "code_b", "code", "trip_a_mv", "trip_b_mv", "rt_4u_kohm",
                   "search_a_below_mv", "search_a_above_mv", "search_b_below_mv", "search_b_above_mv")
MODEL_KEYS = ("code_a", "code_b", "code_n", "cmp_trip_mv", "cmp_trip_swap_mv", "code_loaded", "rt_4u_loaded_kohm", "rt_4u_kohm")


def figures(path, keys):
    """The printed `name = number` figures of a log; each key must appear exactly once and be finite."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match or match[1] not in keys:
            continue
        if match[1] in found:
            raise ValueError(f"{path}: {match[1]} is printed twice")
        value = float(match[2])
        if not math.isfinite(value):
            raise ValueError(f"{path}: {match[1]} is not finite")
        found[match[1]] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def agreement(transistors, model):
    """Whether both strobed trips lie inside the brackets of the search's own decisions, then model
    less transistors: both trips (mV), the larger of the two in size, and R_T at the transistors'
    code (%)."""
    if model["code_loaded"] != transistors["code"]:
        raise ValueError(f"the model read code {model['code_loaded']:g}, the transistors stored {transistors['code']:g}")
    trip_a = model["cmp_trip_mv"] - transistors["trip_a_mv"]
    trip_b = model["cmp_trip_swap_mv"] - transistors["trip_b_mv"]
    inside = all(transistors[f"search_{name}_below_mv"] < transistors[f"trip_{name}_mv"] < transistors[f"search_{name}_above_mv"]
                 for name in ("a", "b"))
    return {
        "trips_in_search": int(inside),
        "trip_a_diff_mv": trip_a,
        "trip_b_diff_mv": trip_b,
        "trip_diff_mv": max(abs(trip_a), abs(trip_b)),
        "rt_diff_pct": (model["rt_4u_loaded_kohm"] / transistors["rt_4u_kohm"] - 1) * 100,
    }


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: seed_agreement.py TRANSISTOR_LOG MODEL_LOG")
    transistors = figures(argv[1], TRANSISTOR_KEYS)
    model = figures(argv[2], MODEL_KEYS)
    lines = {
        "code_a": transistors["code_a"], "code_b": transistors["code_b"], "code": transistors["code"],
        "model_code_a": model["code_a"], "model_code_b": model["code_b"], "model_code": model["code_n"],
        "trip_a_mv": transistors["trip_a_mv"], "trip_b_mv": transistors["trip_b_mv"],
        **{key: transistors[key] for key in TRANSISTOR_KEYS if key.startswith("search_")},
        "model_trip_a_mv": model["cmp_trip_mv"], "model_trip_b_mv": model["cmp_trip_swap_mv"],
        "rt_4u_kohm": transistors["rt_4u_kohm"], "model_rt_4u_kohm": model["rt_4u_loaded_kohm"],
        "model_rt_4u_own_kohm": model["rt_4u_kohm"],
        **agreement(transistors, model),
    }
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
