import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import ladder_dnl  # noqa: E402

CASES = Path(__file__).parent / "cases"
CODES = np.arange(64)


def write_ladder(path, trim_mode, operation):
    np.savetxt(path, np.column_stack([CODES, trim_mode, CODES, operation]))
    return path


def test_straight_ladder_has_no_dnl():
    assert ladder_dnl.worst(ladder_dnl.dnl_lsb(80e3 + 620.0 * CODES)) == pytest.approx(0, abs=1e-9)


def test_double_step():
    resistance = 80e3 + 620.0 * CODES
    resistance[40:] += 620.0
    dnl = ladder_dnl.dnl_lsb(resistance)
    lsb = 620.0 * 64 / 63
    assert dnl[39] == pytest.approx(2 * 620.0 / lsb - 1)
    assert ladder_dnl.worst(dnl) == pytest.approx(0.969, abs=1e-3)


def test_falling_step_is_more_than_one_lsb():
    resistance = 80e3 + 620.0 * CODES
    resistance[32:] -= 2 * 620.0
    assert ladder_dnl.worst(ladder_dnl.dnl_lsb(resistance)) > 1


def test_worst_in_both_orders():
    assert ladder_dnl.worst([0.1, -0.4]) == pytest.approx(0.4)
    assert ladder_dnl.worst([-0.4, 0.1]) == pytest.approx(0.4)
    assert ladder_dnl.worst([0.3, -0.2]) == pytest.approx(0.3)


def test_falling_ladder_fails():
    with pytest.raises(ValueError):
        ladder_dnl.dnl_lsb(120e3 - 620.0 * CODES)


def test_main_takes_the_worse_mode(tmp_path, capsys):
    trim_mode = 79.7e3 + 620.0 * CODES
    operation = 80e3 + 620.0 * CODES
    operation[10] += 0.25 * 620.0
    ladder_dnl.main(["ladder_dnl", str(write_ladder(tmp_path / "ladder.txt", trim_mode, operation))])
    out = capsys.readouterr().out
    assert "dnl_trim_lsb = 0\n" in out
    assert "dnl_lsb = 0.25\n" in out
    assert "rt0_kohm = 80\n" in out
    assert "rt63_tm_kohm = 118.76\n" in out


def test_bad_input_fails(tmp_path):
    short = write_ladder(tmp_path / "short.txt", 80e3 + 620.0 * CODES, 80e3 + 620.0 * CODES)
    short.write_text("\n".join(short.read_text().splitlines()[:63]) + "\n")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 80000 0 nan\n" * 64)
    for path in (short, garbled, CASES / "copy_sweep.txt", CASES / "no_such_file.txt", CASES / "trim_garbled.txt"):
        with pytest.raises((ValueError, OSError)):
            ladder_dnl.read_ladder(path)


def test_codes_out_of_order_fail(tmp_path):
    path = write_ladder(tmp_path / "ladder.txt", 80e3 + 620.0 * CODES, 80e3 + 620.0 * CODES)
    rows = path.read_text().splitlines()
    rows[3], rows[4] = rows[4], rows[3]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        ladder_dnl.read_ladder(path)
