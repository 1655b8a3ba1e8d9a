import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import trim_share  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_trim_point_without_offset():
    table, zero = trim_share.points(case("share_point.log"))
    assert trim_share.trimmed(table, 0.0) == pytest.approx(100e3)
    assert zero == pytest.approx(-1.2e-3)


def test_offset_moves_trim_point():
    table, _ = trim_share.points(case("share_point.log"))
    assert trim_share.trimmed(table, 0.5e-3) == pytest.approx(100.125e3)
    assert trim_share.trimmed(table, -0.5e-3) == pytest.approx(99.875e3)


def test_point_order_does_not_matter():
    lines = case("share_point.log").splitlines()
    table, zero = trim_share.points("\n".join(reversed(lines)))
    assert trim_share.trimmed(table, 0.5e-3) == pytest.approx(100.125e3)
    assert zero == pytest.approx(-1.2e-3)


def test_figures_of_a_block():
    values = trim_share.figures("vcm", case("share_point.log"), 0.0)
    assert values["rt_vcm_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["zero_vcm_mv"] == pytest.approx(-1.2)
    assert values["vcm_vcm_mv"] == pytest.approx(0.5)
    assert values["ratio_vcm_pct"] == pytest.approx(0.0, abs=1e-9)
    assert set(trim_share.figures("cmp", case("share_point.log"), 0.5e-3)) == {"rt_cmp_pct"}


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "share_point.log", tmp_path / "point_all.log")
    shutil.copy(CASES / "share_point.log", tmp_path / "point_tia_amp.log")
    monkeypatch.chdir(tmp_path)
    trim_share.main(["trim_share", str(CASES / "share_comparator.log"), "all", "tia_amp"])
    out = capsys.readouterr().out
    assert "vc_mv = 0.5\n" in out
    assert "rt_all_pct = 0.125\n" in out
    values = dict(line.split(" = ") for line in out.splitlines())
    assert float(values["rt_tia_amp_pct"]) == pytest.approx(0.0, abs=1e-9)
    assert float(values["zero_tia_amp_mv"]) == pytest.approx(-1.2)


@pytest.mark.parametrize("name", ["share_point_garbled.log", "share_point_no_zero.log", "copy_sweep.txt"])
def test_bad_point_log_fails(name):
    with pytest.raises(ValueError):
        trim_share.points(case(name))


def test_missing_offset_fails():
    with pytest.raises(ValueError):
        trim_share.comparator_offset(case("share_point.log"))


def test_current_off_target_fails():
    text = case("share_point.log").replace("4e-06", "3e-06")
    table, _ = trim_share.points(text)
    with pytest.raises(ValueError):
        trim_share.trimmed(table, 0.0)
