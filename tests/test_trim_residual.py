import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import trim_residual  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_known_transimpedance():
    current, values = trim_residual.transimpedance_kohm([0, 1e-6, 4e-6], [0.0002, 0.1, 0.404])
    assert list(current) == [1e-6, 4e-6]
    assert values == pytest.approx([100.0, 101.0])


def test_factor_of_two_and_sign():
    assert trim_residual.transimpedance_kohm([1e-6], [0.2])[1][0] == pytest.approx(200)
    assert trim_residual.transimpedance_kohm([1e-6], [-0.1])[1][0] == pytest.approx(-100)


def test_farthest_in_both_orders():
    assert trim_residual.farthest([101.0, 97.5]) == pytest.approx(97.5)
    assert trim_residual.farthest([97.5, 101.0]) == pytest.approx(97.5)
    assert trim_residual.farthest([98.9, 102.5]) == pytest.approx(102.5)
    assert trim_residual.farthest([102.5, 98.9]) == pytest.approx(102.5)


def test_main_reads_case(capsys):
    trim_residual.main(["trim_residual", str(CASES / "trim_readings.txt")])
    out = capsys.readouterr().out
    assert "rt_kohm = 103\n" in out
    assert "rt_4000n_kohm = 100.5\n" in out
    assert "rt_4u_kohm = 100.5\n" in out
    assert "zero_mv = 0.15\n" in out


@pytest.mark.parametrize("name", ["trim_garbled.txt", "copy_sweep.txt", "no_such_file.txt"])
def test_bad_input_fails(name):
    with pytest.raises((ValueError, OSError)):
        trim_residual.read_readings(CASES / name)


def test_no_signal_fails():
    with pytest.raises(ValueError):
        trim_residual.transimpedance_kohm([0.0], [0.001])


def test_open_cell_leakage_is_the_zero_reading():
    current, values = trim_residual.transimpedance_kohm([-3e-15, 2e-13, 5e-8], [0.0001, 0.0001, 0.005])
    assert list(current) == [5e-8]
    assert values == pytest.approx([100.0])
