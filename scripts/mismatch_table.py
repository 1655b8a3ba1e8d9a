"""Markdown tables of the mismatch record, from the run folders of `make mismatch`."""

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
    main(sys.argv[1])
