"""Voltammetry and linearity records of the real-number model, from a model bench's parameter file."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from model_params import tagged_rows  # noqa: E402

ROOT = Path(__file__).parents[1]
FULL_SCALE_CURRENT = 5e-6
VWEB = 1.0
VSET = 0.5
AMPLITUDE = 0.2
RATES = (0.01, 0.1, 1.0)
RESISTANCES = (100e3, 300e3, 1e6, 10e6)
CELL_CAPACITANCE = 1e-6
CYCLES = 3
STEPS_PER_CYCLE = 20000
PRINTS_PER_CYCLE = 400


def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "empstat_model.sv"),
                    str(ROOT / "benches" / "model_tb.sv")], check=True)
    return binary


def simulate(binary, params, vdd, temp, *plusargs):
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+vdd={vdd}", f"+temp_c={temp}",
                           "+settle_s=100e-6", *plusargs], capture_output=True, text=True)
    if done.returncode != 0 or "model_done" not in done.stdout or "FATAL" in done.stdout + done.stderr:
        raise RuntimeError(f"the model failed: {(done.stdout + done.stderr)[-500:]}")
    return done.stdout


# VOLTAMMETRY
def voltammetry(binary, params, vdd, temp):
    """Each rate and Rw: the demanded cell current, the share of each cycle clipped and RE's worst lag."""
    results, traces = [], {}
    for rate in RATES:
        period = 4 * AMPLITUDE / rate
        for resistance in RESISTANCES:
            text = simulate(binary, params, vdd, temp, "+run=cv", f"+rate={rate}", f"+amplitude={AMPLITUDE}",
                            f"+cycles={CYCLES}", f"+print_s={period / PRINTS_PER_CYCLE}",
                            f"+step_s={period / STEPS_PER_CYCLE}",
                            f"+rw={resistance}", f"+cw={CELL_CAPACITANCE}")
            time, vset, re, readout = tagged_rows(text, "model_cv", 4, "the model's output").T
            last = time > (CYCLES - 1) * period
            slope = np.gradient(vset, time)
            demanded = (VWEB - vset) / resistance - CELL_CAPACITANCE * slope
            clipped = demanded < 0
            results.append({
                "rate": rate, "rw": resistance,
                "demanded_min_ua": demanded[last].min() * 1e6, "demanded_max_ua": demanded[last].max() * 1e6,
                "clipped_pct": clipped[last].mean() * 100,
                "re_lag_mv": np.abs(re - vset)[last].max() * 1e3,
                "readout_min_mv": readout[last].min() * 1e3, "readout_max_mv": readout[last].max() * 1e3,
            })
            traces[(rate, resistance)] = (vset[last], readout[last])
    return results, traces


def cv_table(results):
    lines = ["| Scan rate (V/s) | Rw | Demanded current (uA) | Clipped share of the cycle | Worst RE - VSET (mV) | Readout (mV) |",
             "|---|---|---|---|---|---|"]
    for row in results:
        lines.append(f"| {row['rate']:g} | {label(row['rw'])} | {row['demanded_min_ua']:.2f} to {row['demanded_max_ua']:.2f} "
                     f"| {row['clipped_pct']:.1f} % | {row['re_lag_mv']:.1f} | {row['readout_min_mv']:.1f} to {row['readout_max_mv']:.1f} |")
    return "\n".join(lines)


def label(resistance):
    return f"{resistance / 1e6:g} MOhm" if resistance >= 1e6 else f"{resistance / 1e3:g} kOhm"


def cv_plot(traces, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, len(RATES), figsize=(10, 3.2), sharey=True)
    for axis, rate in zip(axes, RATES):
        for resistance in RESISTANCES:
            vset, readout = traces[(rate, resistance)]
            axis.plot(vset, readout * 1e3, label=label(resistance), linewidth=1)
        axis.set_title(f"{rate:g} V/s")
        axis.set_xlabel("VSET (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("V(OUT) - V(VCM) (mV)")
    axes[-1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


# LINEARITY
def linearity(binary, params, vdd, temp):
    """Each code: the least-squares gain and offset against the nominal current (VWEB - VSET) / Rw,
    and the worst residual in % of full scale."""
    table = tagged_rows(simulate(binary, params, vdd, temp, "+run=linearity"), "model_linearity", 3, "the model's output")
    results = []
    for code in range(64):
        points = table[table[:, 0] == code]
        if len(points) < 3:
            raise RuntimeError(f"code {code} has {len(points)} points")
        current, readout = points[:, 1], points[:, 2]
        gain, offset = np.polyfit(current, readout, 1)
        residual = readout - (gain * current + offset)
        share = residual / (gain * FULL_SCALE_CURRENT) * 100
        results.append({"code": code, "rt_kohm": gain / 1e3, "offset_uv": offset * 1e6,
                        "nonlinearity_pct_fs": np.abs(share).max(), "current": current, "residual_pct_fs": share})
    return results


def linearity_table(results):
    lines = ["| Code | Gain (kOhm) | Offset (uV) | Non-linearity (%FS) |", "|---|---|---|---|"]
    for row in results:
        if row["code"] in (0, 16, 32, 48, 63):
            lines.append(f"| {row['code']} | {row['rt_kohm']:.3f} | {row['offset_uv']:.1f} | {row['nonlinearity_pct_fs']:.4f} |")
    worst = max(results, key=lambda row: row["nonlinearity_pct_fs"])
    steps = np.diff([row["rt_kohm"] for row in results])
    lines.append("")
    lines.append(f"Worst non-linearity over all 64 codes: {worst['nonlinearity_pct_fs']:.4f} %FS at code {worst['code']}. "
                 f"The gain steps from {steps.min() * 1e3:.1f} to {steps.max() * 1e3:.1f} Ohm a code.")
    return "\n".join(lines)


def linearity_plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    codes = [row["code"] for row in results]
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.2))
    left.plot(codes, [row["rt_kohm"] for row in results], ".-", linewidth=0.8)
    left.axhline(100, color="grey", linewidth=0.5)
    left.set_xlabel("trim code")
    left.set_ylabel("gain (kOhm)")
    for row in results:
        if row["code"] in (0, 32, 63):
            right.semilogx(row["current"] * 1e6, row["residual_pct_fs"], ".-", linewidth=0.8, label=f"code {row['code']}")
    right.set_xlabel("nominal cell current (uA)")
    right.set_ylabel("residual after the fit (%FS)")
    right.legend(fontsize=7)
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["cv", "linearity"])
    parser.add_argument("params")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--work", default="build/records/model")
    parser.add_argument("--plots", default="doc/plots")
    args = parser.parse_args(argv[1:])

    if not Path(args.params).is_file():
        raise SystemExit(f"no parameter file {args.params}")
    binary = build(Path(args.work))
    if args.record == "cv":
        results, traces = voltammetry(binary, args.params, args.vdd, args.temp)
        print(cv_table(results))
        cv_plot(traces, Path(args.plots) / "model_cv.png")
    else:
        results = linearity(binary, args.params, args.vdd, args.temp)
        print(linearity_table(results))
        linearity_plot(results, Path(args.plots) / "model_linearity.png")


if __name__ == "__main__":
    main(sys.argv)
