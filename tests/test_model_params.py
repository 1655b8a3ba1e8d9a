import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_figures  # noqa: E402
import model_params  # noqa: E402

CASES = Path(__file__).parent / "cases"
CODES = np.arange(64)

# T-NETWORK OF KNOWN VALUES
R1, R3 = 30e3, 48e3
G_FIXED, G_HALF = 1.3e-6, 0.216e-6
G_BRANCH = 0.432e-6 * 2.0 ** np.arange(6)


def known_rt(code, operation, scale=1.0):
    conductance = G_FIXED + G_HALF * operation + sum(G_BRANCH[k] for k in range(6) if code >> k & 1)
    return scale * (R1 + R3 + R1 * R3 * conductance)


def write_tnet(path, second_rt=None, drop=None):
    lines = ["Note: Starting dynamic gmin stepping"]
    for mode in (1, 0):
        for code in CODES:
            if (mode, code) == drop:
                continue
            r3 = R3 if mode == 0 else R3 * 0.92
            lines.append(f"tnet {mode} {code} {known_rt(code, 1 - mode):.9g} {R1:.9g} {r3:.9g}")
    second = known_rt(32, 1, 1 + 70 * 520e-6) if second_rt is None else second_rt
    lines.append(f"tnet_second 70 {second:.9g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_spice_numbers():
    assert model_params.spice_number("1k") == 1e3
    assert model_params.spice_number("1n") == pytest.approx(1e-9)
    assert model_params.spice_number("2.5meg") == 2.5e6
    assert model_params.spice_number("10e6") == 10e6
    assert model_params.spice_number("1uF") == pytest.approx(1e-6)
    with pytest.raises(ValueError):
        model_params.spice_number("{rw}")


def test_cell_from_the_macro_benches():
    assert model_params.cell_values(ROOT / "benches" / "macro.inc") == (1e3, pytest.approx(1e-9))
    with pytest.raises(ValueError):
        model_params.cell_values(CASES / "model_cmp.log")


def test_tnet_values_are_recovered(tmp_path):
    trim_mode, operation, second_temp, second_rt = model_params.read_tnet(write_tnet(tmp_path / "tnet.log"))
    params, residual = model_params.tnet_params(trim_mode, operation, 0.0, second_temp, second_rt)
    assert residual < 1e-3
    assert params["r1_ohm"] == pytest.approx(R1)
    assert params["r3_ohm"] == pytest.approx(R3)
    assert params["g_fixed_s"] == pytest.approx(G_FIXED, rel=1e-6)
    assert params["g_half_s"] == pytest.approx(G_HALF, rel=1e-6)
    for k in range(6):
        assert params[f"g_branch_{k}"] == pytest.approx(G_BRANCH[k], rel=1e-6)
    assert params["rt_tc_per_k"] == pytest.approx(520e-6)


def test_tnet_needs_every_code(tmp_path):
    with pytest.raises(ValueError):
        model_params.read_tnet(write_tnet(tmp_path / "tnet.log", drop=(0, 17)))
    text = write_tnet(tmp_path / "nan.log").read_text().replace("tnet 0 5 ", "tnet 0 5 nan ", 1)
    (tmp_path / "nan.log").write_text(text)
    with pytest.raises(ValueError):
        model_params.read_tnet(tmp_path / "nan.log")
    with pytest.raises(ValueError):
        model_params.read_tnet(CASES / "model_core.log")


def test_tnet_second_temperature_must_differ(tmp_path):
    trim_mode, operation, second_temp, second_rt = model_params.read_tnet(write_tnet(tmp_path / "tnet.log"))
    with pytest.raises(ValueError):
        model_params.tnet_params(trim_mode, operation, 70.0, second_temp, second_rt)


def test_core_tables():
    params, ce = model_params.core_params(CASES / "model_core.log")
    assert params["loop_points"] == 3
    assert params["loop_current_0"] == 5e-8
    assert params["copy_error_0"] == pytest.approx(1e-3)
    assert params["copy_error_2"] == pytest.approx(2e-4)
    assert params["re_error_1"] == pytest.approx(1e-4)
    assert params["we_error_2"] == pytest.approx(-4e-6)
    assert params["copy_error_trim"] == pytest.approx(3e-3)
    assert ce == pytest.approx(0.658)
    with pytest.raises(ValueError):
        model_params.core_params(CASES / "model_core_garbled.log")


def test_readout_offsets_and_slopes():
    params = model_params.readout_params(CASES / "model_readout.log")
    assert params["tia_offset_v"] == pytest.approx(-1e-5)
    assert params["tia_offset_0c_v"] == pytest.approx(-1.3e-5)
    assert params["tia_offset_70c_v"] == pytest.approx(-8e-6)
    assert params["tia_error_per_v"] == pytest.approx(-1e-3, rel=1e-3)
    assert params["vcm_gain"] == pytest.approx(1.9995)
    assert params["vcm_offset_v"] == pytest.approx(0.79998 - 1.9995 * 0.4)
    assert params["vcm_load_ohm"] == pytest.approx(307.5, rel=1e-3)


def test_readout_needs_both_drift_temperatures(tmp_path):
    with pytest.raises(ValueError):
        model_params.readout_params(CASES / "model_readout_no_drift.log")
    text = (CASES / "model_readout.log").read_text()
    swapped = tmp_path / "swapped.log"
    swapped.write_text(text.replace("readout_temp 0 ", "readout_temp 27 "))
    with pytest.raises(ValueError):
        model_params.readout_params(swapped)
    garbled = tmp_path / "garbled.log"
    garbled.write_text(text.replace("readout_temp 70 -8.0E-06", "readout_temp 70 -8.0E-06 1"))
    with pytest.raises(ValueError):
        model_params.readout_params(garbled)


def test_comparator_in_both_positions():
    params = model_params.cmp_params(CASES / "model_cmp.log")
    assert params == {"tap_ratio": pytest.approx(0.3334), "cmp_offset_v": pytest.approx(-2e-5),
                      "cmp_offset_swap_v": pytest.approx(3e-5)}
    with pytest.raises(ValueError):
        model_params.cmp_params(CASES / "model_cmp_failed.log")
    with pytest.raises(ValueError):
        model_params.cmp_params(CASES / "model_cmp_no_swap.log")


def test_comparator_positions_not_exchanged(tmp_path):
    text = (CASES / "model_cmp.log").read_text()
    doubled = tmp_path / "doubled.log"
    doubled.write_text(text + "cmp_trip_swap 4.0E-05 0.0001895\n")
    with pytest.raises(ValueError):
        model_params.cmp_params(doubled)


def write_trim(path, charge_f, tau_copy, tau_tap, ce_start=0.01, ce_diode=0.65, copy_final=4e-6, tap_low=0.267, tap_high=0.4):
    """The model's own trim-mode step: CE ramps, then the copy and the tap settle."""
    time = np.arange(0, 150e-6, 20e-9)
    start = model_params.TMODE_RISE + charge_f * (ce_diode - ce_start) / model_params.TESTER_CURRENT
    after = np.clip(time - start, 0, None)
    ce = np.where(time < start, ce_start + model_params.TESTER_CURRENT / charge_f * np.clip(time - model_params.TMODE_RISE, 0, None), ce_diode)
    copy = copy_final * (1 - np.exp(-after / tau_copy))
    copy[time < model_params.TMODE_RISE] = 10e-6
    shape = 1 - (tau_copy * np.exp(-after / tau_copy) - tau_tap * np.exp(-after / tau_tap)) / (tau_copy - tau_tap)
    tap = tap_low + (tap_high - tap_low) * shape
    np.savetxt(path, np.column_stack([time, ce, time, copy, time, tap]))
    return path


def test_trim_step_is_recovered(tmp_path):
    path = write_trim(tmp_path / "trim.txt", 180e-12, 4e-6, 2e-6)
    params = model_params.trim_params(path, 0.65, 4e-6)
    assert params["ce_start_v"] == pytest.approx(0.01)
    assert params["ce_diode_v"] == 0.65
    assert params["ce_charge_f"] == pytest.approx(180e-12, rel=0.01)
    assert params["tau_copy_s"] == pytest.approx(4e-6, rel=0.01)
    assert params["tau_tap_s"] == pytest.approx(2e-6, rel=0.03)


def test_trim_step_without_a_rise_fails(tmp_path):
    path = tmp_path / "flat.txt"
    time = np.arange(0, 100e-6, 20e-9)
    np.savetxt(path, np.column_stack([time, 0 * time, time, 0 * time, time, 0 * time + 0.27]))
    with pytest.raises(ValueError):
        model_params.trim_params(path, 0.65, 4e-6)


def test_cascade_time():
    assert model_params.cascade_time(0.5, 1.0, 0.0) == pytest.approx(math.log(2))
    assert model_params.cascade_time(0.9, 1.0, 1.0) > model_params.cascade_time(0.9, 1.0, 0.5)


# AGREEMENT AND R_T FIGURES
def test_agreement_is_the_worst_point():
    errors = model_figures.agreement_pct_fs([1e6, 1e5], [0.05, 0.499], [1e6, 1e5], [0.0501, 0.5])
    assert errors == pytest.approx([0.02, 0.2])
    with pytest.raises(ValueError):
        model_figures.agreement_pct_fs([1e6, 1e5], [0.05, 0.5], [1e6], [0.05])
    with pytest.raises(ValueError):
        model_figures.agreement_pct_fs([1e6, 1e5], [0.05, 0.5], [1e6, 2e5], [0.05, 0.25])


def test_macro_out_of_its_working_state_fails(tmp_path):
    path = tmp_path / "macro.log"
    path.write_text("macro 1e6 5e-7 0.05 1\nmacro 1e5 5e-6 0.5 0\n")
    with pytest.raises(ValueError):
        model_figures.read_macro(path)


def test_rt_figures():
    straight = 80e3 + 620.0 * CODES
    assert model_figures.rt_figures(straight) == {"dnl_lsb": pytest.approx(0, abs=1e-9), "nonmonotonic": 0, "mid_kohm": pytest.approx(99.84)}
    dip = straight.copy()
    dip[32:] -= 2 * 620.0
    figures = model_figures.rt_figures(dip)
    assert figures["nonmonotonic"] == 1
    assert figures["dnl_lsb"] > 1


# ONE TRIMMED MISMATCH SAMPLE
def mismatch_log(zero=1e-3, gain=100e3, cold=0.4e-3, hot=1.5e-3, code="31 35 67 0", drop=None):
    """The model's lines at 27 C with a known zero-current output and R_T, and zero readings at 0 and 70 C."""
    lines = ["VCD info: nothing", f"model_code {code}", "model_trip -1.0e-03 6.0e-04"]
    for temp, current, readout in [(27, 0.0, zero), (27, 50e-9, zero + gain * 50e-9), (27, 1e-6, zero + gain * 1e-6),
                                   (27, 4e-6, zero + gain * 4e-6), (27, 5e-6, zero + gain * 5e-6),
                                   (0, 0.0, zero + cold), (70, 0.0, zero + hot)]:
        if (temp, current) != drop:
            lines.append(f"model_reading {temp} {current:.6e} {current + 5e-13:.9e} {readout:.9e}")
    lines.append("model_done")
    return "\n".join(lines) + "\n"


def test_mismatch_figures():
    figures = model_figures.mismatch_figures(mismatch_log(), 27.0)
    assert (figures["code_a"], figures["code_b"], figures["code_n"], figures["flag"]) == (31, 35, 67, 0)
    assert figures["cmp_trip_mv"] == pytest.approx(-1.0)
    assert figures["cmp_trip_swap_mv"] == pytest.approx(0.6)
    assert figures["cmp_trip_mean_mv"] == pytest.approx(-0.2)
    assert figures["zero_mv"] == pytest.approx(1.0)
    assert figures["zero_drift_0c_mv"] == pytest.approx(0.4)
    assert figures["zero_drift_70c_mv"] == pytest.approx(1.5)
    assert figures["rt_50n_sub_kohm"] == pytest.approx(100.0, rel=1e-4)
    # 1 mV of zero-current output on 5 mV of signal
    assert figures["rt_50n_kohm"] == pytest.approx(120.0, rel=1e-4)
    assert figures["rt_4u_kohm"] == pytest.approx(100.25, rel=1e-4)
    assert figures["rt_5u_kohm"] == pytest.approx(100.2, rel=1e-4)


def test_mismatch_figures_reject_missing_and_garbled_lines():
    with pytest.raises(ValueError):
        model_figures.mismatch_figures(mismatch_log(drop=(70, 0.0)), 27.0)
    with pytest.raises(ValueError):
        model_figures.mismatch_figures(mismatch_log(drop=(27, 4e-6)), 27.0)
    with pytest.raises(ValueError):
        model_figures.mismatch_figures(mismatch_log(), 70.0)
    with pytest.raises(ValueError):
        model_figures.mismatch_figures(mismatch_log(code="31 35 67 x"), 27.0)
    with pytest.raises(ValueError):
        model_figures.mismatch_figures(mismatch_log(code="31 35 67 2"), 27.0)
    with pytest.raises(ValueError):
        model_figures.mismatch_figures(mismatch_log(code="31 35 67"), 27.0)
    with pytest.raises(ValueError):
        model_figures.mismatch_figures(mismatch_log().replace("model_code", "model_cod"), 27.0)
    with pytest.raises(ValueError):
        model_figures.mismatch_figures(mismatch_log().replace("model_trip -1.0e-03 6.0e-04", "model_trip -1.0e-03"), 27.0)
    doubled = mismatch_log().replace("model_done", "model_reading 0 0.000000e+00 5e-13 1e-3\nmodel_done")
    with pytest.raises(ValueError):
        model_figures.mismatch_figures(doubled, 27.0)


def test_loaded_code_is_read_at_4u():
    text = (CASES / "model_mismatch_run.log").read_text()
    figures = model_figures.mismatch_figures(text, 27.0)
    assert figures["code_loaded"] == 64
    assert figures["rt_4u_loaded_kohm"] == pytest.approx(99.6689, rel=1e-5)
    assert figures["rt_4u_kohm"] == pytest.approx(99.9791, rel=1e-5)
    assert "code_loaded" not in model_figures.mismatch_figures(mismatch_log(), 27.0)


def test_loaded_code_garbled_or_repeated_fails():
    text = (CASES / "model_mismatch_run.log").read_text()
    line = "model_loaded 64 4.000000499e-06 3.986756382e-01\n"
    for bad in ["model_loaded 64 4.000000499e-06\n", "model_loaded 64.5 4.000000499e-06 3.986756382e-01\n",
                "model_loaded 64 0 3.986756382e-01\n", line + line]:
        with pytest.raises(ValueError):
            model_figures.mismatch_figures(text.replace(line, bad), 27.0)


def test_main_prints_the_agreement(tmp_path, capsys):
    (tmp_path / "macro.log").write_text("macro 1e6 5e-7 0.05 1\nmacro 1e5 5e-6 0.499 1\n")
    (tmp_path / "model.log").write_text("model_point 1.0e6 0.0501\nmodel_point 1.0e5 0.5\nmodel_done\n")
    model_figures.main(["model_figures", "agreement", str(tmp_path / "macro.log"), str(tmp_path / "model.log")])
    assert "err_pct_fs = 0.2\n" in capsys.readouterr().out


# THE MODEL READS WHAT THE SCRIPT WRITES
def run_model(tmp_path, params):
    build = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "rtl" / "empstat_model.sv"), str(ROOT / "benches" / "model_tb.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(build), f"+params={params}", "+run=dcsweep", "+vdd=1.8", "+temp_c=27", "+settle_s=20e-6"],
                          capture_output=True, text=True, cwd=tmp_path)


def test_model_reads_the_written_file(tmp_path):
    model_params.main(["model_params", "--temp", "27", "--cell", str(ROOT / "benches" / "macro.inc"),
                       "--tnet", str(write_tnet(tmp_path / "tnet.log")), "--out", str(tmp_path / "model.params")])
    done = run_model(tmp_path, tmp_path / "model.params")
    assert "model_done" in done.stdout, done.stdout + done.stderr
    readings = dict(zip(*model_points(done.stdout)))
    # ideal blocks: readout = R_T(32) x 0.5 V / Rw
    for rw, readout in readings.items():
        assert readout == pytest.approx(known_rt(32, 1) * 0.5 / rw, rel=1e-6)


def model_points(text):
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("model_point ")]
    assert len(rows) == 8
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def test_model_stops_on_a_missing_key(tmp_path):
    model_params.main(["model_params", "--temp", "27", "--cell", str(ROOT / "benches" / "macro.inc"),
                       "--tnet", str(write_tnet(tmp_path / "tnet.log")), "--out", str(tmp_path / "model.params")])
    kept = [line for line in (tmp_path / "model.params").read_text().splitlines() if not line.startswith("g_half_s")]
    (tmp_path / "short.params").write_text("\n".join(kept) + "\n")
    done = run_model(tmp_path, tmp_path / "short.params")
    assert "model_done" not in done.stdout
    assert "g_half_s is missing" in done.stdout + done.stderr
