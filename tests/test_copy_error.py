import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import copy_error  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_known_error():
    errors = copy_error.copy_error_pct([50e-9, 1e-6, 5e-6], [50.25e-9, 1e-6, 4.96e-6])
    assert errors == pytest.approx([0.5, 0.0, -0.8])


def test_factor_of_two_is_caught():
    assert copy_error.copy_error_pct([1e-6], [2e-6])[0] == pytest.approx(100)


def test_worst_keeps_sign_in_both_orders():
    assert copy_error.worst([0.3, -0.7]) == pytest.approx(-0.7)
    assert copy_error.worst([-0.7, 0.3]) == pytest.approx(-0.7)
    assert copy_error.worst([0.9, -0.2]) == pytest.approx(0.9)
    assert copy_error.worst([-0.2, 0.9]) == pytest.approx(0.9)


def test_swapped_columns_read_as_a_different_error():
    current_in, current_copy = copy_error.read_sweep(CASES / "copy_sweep.txt")
    assert copy_error.worst(copy_error.copy_error_pct(current_in, current_copy)) == pytest.approx(-0.6)
    assert copy_error.worst(copy_error.copy_error_pct(current_copy, current_in)) == pytest.approx(0.6036, abs=1e-3)


def test_main_prints_figure(capsys):
    copy_error.main(["copy_error", str(CASES / "copy_sweep.txt")])
    assert "err_max_pct = 0.6\n" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["copy_garbled.txt", "copy_missing_column.txt", "no_such_file.txt"])
def test_bad_input_fails(name):
    with pytest.raises((ValueError, OSError)):
        copy_error.read_sweep(CASES / name)


def test_empty_arrays_fail():
    with pytest.raises(ValueError):
        copy_error.copy_error_pct(np.array([]), np.array([]))
