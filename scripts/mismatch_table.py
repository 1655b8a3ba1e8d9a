"""Markdown tables of the mismatch records, from the run folders of `make mismatch` or, with the
word model first, of `make mismatch_model`."""

import re
import statistics
import sys
from pathlib import Path

CURRENTS_NA = (50, 1000, 4000, 5000)


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M)}


def summary(name, values, unit, target=None):
    if len(values) < 2:
        raise ValueError(f"{name}: {len(values)} values")
    worst = max(values, key=lambda value: abs(value - target)) if target is not None else max(values)
    return (f"| {name} | {len(values)} | {statistics.mean(values):.3g} | {statistics.stdev(values):.3g} "
            f"| {worst:.4g} | {unit} |")


# MODEL TRIM UNDER MISMATCH
MODEL_FIGURES = [
    ("code_a", "Code of the first search", "", 32.0, None),
    ("code_b", "Code of the second search, swapped", "", 32.0, None),
    ("code_n", "Stored code, half-LSB units", "", 65.0, None),
    ("flag", "Flag (a search at code 0 or 63)", "", 0.0, None),
    ("cmp_trip_mv", "Comparator trip at the tap, inputs in place", "mV", 0.0, None),
    ("cmp_trip_swap_mv", "Comparator trip at the tap, swapped", "mV", 0.0, None),
    ("cmp_trip_mean_mv", "Mean of both trip points", "mV", 0.0, None),
    ("rt_50n_kohm", "R_T after trim at 50 nA", "kOhm", 100.0, (98.0, 102.0)),
    ("rt_1u_kohm", "R_T after trim at 1 uA", "kOhm", 100.0, (98.0, 102.0)),
    ("rt_4u_kohm", "R_T after trim at 4 uA", "kOhm", 100.0, (98.0, 102.0)),
    ("rt_5u_kohm", "R_T after trim at 5 uA", "kOhm", 100.0, (98.0, 102.0)),
    ("zero_mv", "V(OUT) - V(VCM) at zero current, trimmed", "mV", 0.0, None),
    ("zero_drift_0c_mv", "Zero-current output, 0 C less 27 C", "mV", 0.0, None),
    ("zero_drift_70c_mv", "Zero-current output, 70 C less 27 C", "mV", 0.0, None),
    ("rt_50n_sub_kohm", "R_T at 50 nA, zero reading subtracted", "kOhm", 100.0, (98.0, 102.0)),
]


def model_samples(runs):
    """Each sample's figures by seed, and the seeds whose run printed none. A run that printed
    some figures but not all, or others than the bench's and the T-network's fit residual, is
    garbled and stops the table."""
    folders = sorted(Path(runs).glob("model_mismatch/tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise ValueError(f"{runs}: no model_mismatch samples")
    samples, failed = {}, []
    for folder in folders:
        seed = int(folder.name.rsplit("_", 1)[1])
        log = folder / "command.log"
        found = figures(log) if log.exists() else {}
        names = {name for name, *_ in MODEL_FIGURES}
        if not found:
            failed.append(seed)
        elif set(found) - {"tnet_fit_ohm"} != names:
            raise ValueError(f"{log}: figures {sorted(found)}, expected {sorted(names)} and tnet_fit_ohm")
        else:
            samples[seed] = found
    return samples, failed


def model_tables(samples, failed):
    lines = ["| Figure | Samples | Mean | Sigma | Worst | Outside 98 to 102 kOhm | Unit |",
             "|---|---|---|---|---|---|---|"]
    for name, label, unit, target, band in MODEL_FIGURES:
        values = [found[name] for found in samples.values()]
        if len(values) < 2:
            raise ValueError(f"{name}: {len(values)} values")
        worst = max(values, key=lambda value: abs(value - target))
        misses = sum(not band[0] <= value <= band[1] for value in values) if band else ""
        lines.append(f"| {label} | {len(values)} | {statistics.mean(values):.4g} | {statistics.stdev(values):.3g} "
                     f"| {worst:.4g} | {misses} | {unit} |")
    lines.append("")
    lines.append(f"Samples without figures: {len(failed)}" + (f" (seeds {', '.join(map(str, failed))})" if failed else ""))
    lines.append("")
    lines.append("| Seed | Codes A, B, N | Flag | R_T at 50 nA / 1 uA / 4 uA / 5 uA (kOhm) | Zero (mV) | Drift to 0 / 70 C (mV) | 50 nA less zero (kOhm) |")
    lines.append("|---|---|---|---|---|---|---|")
    for seed, found in samples.items():
        lines.append(f"| {seed} | {found['code_a']:.0f}, {found['code_b']:.0f}, {found['code_n']:.0f} | {found['flag']:.0f} "
                     f"| {found['rt_50n_kohm']:.1f} / {found['rt_1u_kohm']:.2f} / {found['rt_4u_kohm']:.2f} / {found['rt_5u_kohm']:.2f} "
                     f"| {found['zero_mv']:.3f} | {found['zero_drift_0c_mv']:.3f} / {found['zero_drift_70c_mv']:.3f} "
                     f"| {found['rt_50n_sub_kohm']:.2f} |")
    return "\n".join(lines)


def main(runs):
    runs = Path(runs)
    lines = ["| Figure | Samples | Mean | Sigma | Worst | Unit |", "|---|---|---|---|---|---|"]

    for rw in ("100000.0", "1000000.0", "10000000.0"):
        logs = sorted((runs / "potential_mismatch").glob(f"tt_rw_{rw}_sample_*/run.log"))
        errors = [figures(log)["err_mv"] for log in logs]
        lines.append(summary(f"Potential error, Rw {float(rw) / 1e6:g} MOhm", errors, "mV"))

    samples = sorted((runs / "trim_mismatch").glob("tt_sample_*/command.log"),
                     key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    readings = {current: [] for current in CURRENTS_NA}
    rows = []
    for log in samples:
        text = log.read_text()
        found = figures(log)
        by_current = {}
        for current, value in re.findall(r"^rt_(\d+)n_kohm = (\S+)$", text, re.M):
            nearest = min(CURRENTS_NA, key=lambda point: abs(point - int(current)))
            by_current[nearest] = float(value)
            readings[nearest].append(float(value))
        if set(by_current) != set(CURRENTS_NA) or "code" not in found or "zero_mv" not in found:
            raise ValueError(f"{log}: incomplete readings")
        seed = log.parent.name.rsplit("_", 1)[1]
        rows.append(f"| {seed} | {found['code']:.0f} | "
                    + " / ".join(f"{by_current[current]:.1f}" for current in CURRENTS_NA)
                    + f" | {found['zero_mv']:.2f} |")
    for current in CURRENTS_NA:
        label = f"{current} nA" if current < 1000 else f"{current / 1000:g} uA"
        lines.append(summary(f"Transimpedance after trim at {label}", readings[current], "kOhm", 100.0))
    lines.append(summary("V(OUT) - V(VCM) at zero current, trimmed",
                         [figures(log)["zero_mv"] for log in samples], "mV", 0.0))
    lines.append(summary("Trim code found", [figures(log)["code"] for log in samples], "", 32.0))

    offsets = [figures(log)["offset_mv"] for log in sorted((runs / "cmp_offset_mc").glob("tt_sample_*/run.log"))]
    lines.append(summary("Comparator offset at the tap", offsets, "mV", 0.0))

    print("\n".join(lines))
    print()
    print("| Seed | Code | 50 nA / 1 uA / 4 uA / 5 uA (kOhm) | Zero-current output (mV) |")
    print("|---|---|---|---|")
    print("\n".join(rows))


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "model":
        print(model_tables(*model_samples(sys.argv[2])))
    elif len(sys.argv) == 2:
        main(sys.argv[1])
    else:
        raise SystemExit("usage: mismatch_table.py RUNS | model RUNS")
