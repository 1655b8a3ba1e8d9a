import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import model_seed  # noqa: E402

CASES = Path(__file__).parent / "cases"
BASE = CASES / "model_seed_base.params"


def test_known_parameters():
    replaced = model_seed.seed_params(CASES / "model_seed.log", model_seed.read_params(BASE))
    assert replaced["g_fixed_s"] == pytest.approx(1.3e-6, rel=1e-5)
    assert replaced["g_branch_5"] == pytest.approx(1.4e-5, rel=1e-5)
    assert replaced["g_branch_0"] == pytest.approx(4.3e-7, rel=1e-4)
    assert replaced["g_half_s"] == pytest.approx(2.2e-7, rel=1e-4)
    assert replaced["tap_ratio"] == pytest.approx(0.3334)
    assert replaced["cmp_offset_v"] == pytest.approx(0.5e-3)
    assert replaced["cmp_offset_swap_v"] == pytest.approx(-0.7e-3)
    assert replaced["tia_offset_v"] == pytest.approx(1.0e-3, rel=1e-5)
    assert replaced["tia_offset_0c_v"] == pytest.approx(1.1e-3, rel=1e-5)
    assert replaced["tia_offset_70c_v"] == pytest.approx(0.9e-3, rel=1e-5)
    assert replaced["vcm_offset_v"] == pytest.approx(2e-3)


def test_copy_error_in_operation():
    replaced = model_seed.seed_params(CASES / "model_seed.log", model_seed.read_params(BASE))
    assert replaced["copy_error_0"] == pytest.approx(0.003, abs=1e-6)
    assert replaced["copy_error_10"] == pytest.approx(0.001, abs=1e-6)


def test_copy_error_needs_every_loop_current(tmp_path):
    lines = (CASES / "model_seed.log").read_text().splitlines()
    copy = [line for line in lines if line.startswith("seed_copy")]
    for changed in ([line for line in lines if line != copy[4]], [line for line in lines if line not in copy[3:5]] + copy[4:2:-1]):
        log = tmp_path / "seed.log"
        log.write_text("\n".join(changed) + "\n")
        with pytest.raises(ValueError):
            model_seed.seed_params(log, model_seed.read_params(BASE))


def test_copy_error_scales_the_branches():
    base = model_seed.read_params(BASE)
    base["copy_error_trim"] = 0.01
    replaced = model_seed.seed_params(CASES / "model_seed.log", base)
    rt = base["r1_ohm"] + base["r3_ohm"] + base["r1_ohm"] * base["r3_ohm"] * replaced["g_fixed_s"]
    assert rt * 1.01 == pytest.approx(30000 + 48000 + 30000 * 48000 * 1.3e-6, rel=1e-9)


def test_main_writes_every_key(tmp_path):
    out = tmp_path / "seed.params"
    model_seed.main(["model_seed", str(BASE), str(CASES / "model_seed.log"), str(out)])
    written = model_seed.read_params(out)
    assert set(written) == set(model_seed.read_params(BASE))
    assert written["cmp_offset_swap_v"] == pytest.approx(-0.7e-3)


@pytest.mark.parametrize("name", ["model_seed_one_trip.log", "model_seed_nan.log", "copy_sweep.txt"])
def test_bad_log_fails(name):
    with pytest.raises(ValueError):
        model_seed.seed_params(CASES / name, model_seed.read_params(BASE))


def test_base_without_a_key_fails(tmp_path):
    base = tmp_path / "base.params"
    base.write_text("".join(line + "\n" for line in BASE.read_text().splitlines() if not line.startswith("tap_ratio")))
    with pytest.raises(ValueError):
        model_seed.main(["model_seed", str(base), str(CASES / "model_seed.log"), str(tmp_path / "out.params")])


def test_repeated_key_fails(tmp_path):
    base = tmp_path / "base.params"
    base.write_text(BASE.read_text() + "r1_ohm 30000\n")
    with pytest.raises(ValueError):
        model_seed.read_params(base)
