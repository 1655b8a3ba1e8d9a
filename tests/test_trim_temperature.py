import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import trim_temperature  # noqa: E402


@pytest.mark.parametrize("temp_c, expected", [(0, 2), (15, 1), (27, 0), (37, -1), (50, -2), (63, -3), (70, -3)])
def test_known_temperatures(temp_c, expected):
    assert trim_temperature.offset(temp_c) == expected


@pytest.mark.parametrize("lowest, below, inside", [(5.0, 2, 1), (20.0, 1, 0), (34.0, 0, -1), (63.0, -2, -3)])
def test_band_edges(lowest, below, inside):
    assert trim_temperature.offset(lowest - 0.01) == below
    assert trim_temperature.offset(lowest) == inside


def test_range_ends_are_inside():
    assert trim_temperature.offset(0.0) == 2
    assert trim_temperature.offset(70.0) == -3


def test_table_follows_the_coefficient_and_lsb():
    # 513 ppm/K of 100 kOhm against a 741 Ohm LSB is one code for each 14.4 K
    assert trim_temperature.CODES_PER_K == pytest.approx(0.0692, abs=1e-4)
    edges = [lowest for lowest, _ in trim_temperature.BANDS[1:]] + [trim_temperature.TEMP_MAX_C]
    for (lowest, code_offset), highest in zip(trim_temperature.BANDS, edges):
        middle = (lowest + highest) / 2
        drift = trim_temperature.CODES_PER_K * (middle - trim_temperature.TRIM_TEMP_C)
        assert abs(code_offset + drift) <= 0.75


def test_both_signs_on_the_stored_code():
    assert trim_temperature.code_in(81, 2.5) == 85
    assert trim_temperature.code_in(81, 62.9) == 77
    assert trim_temperature.code_in(81, 63.0) == 75
    assert trim_temperature.code_in("33", "27") == 33


def test_code_is_held_at_the_ladder_ends():
    assert trim_temperature.code_in(125, 0) == 127
    assert trim_temperature.code_in(5, 70) == 0


@pytest.mark.parametrize("temp_c", [-0.1, 70.1, float("nan"), "", "warm", None])
def test_bad_temperature_fails(temp_c):
    with pytest.raises((ValueError, TypeError)):
        trim_temperature.offset(temp_c)


@pytest.mark.parametrize("code", ["", "abc", "31.5", "-1", "128", None])
def test_bad_code_fails(code):
    with pytest.raises((ValueError, TypeError)):
        trim_temperature.code_in(code, 27)


def test_command_line():
    script = str(SCRIPTS / "trim_temperature.py")
    done = subprocess.run([sys.executable, script, "65", "0"], capture_output=True, text=True, check=True)
    assert done.stdout == "69\n"
    for args in (["32"], ["32", "hot"], ["x", "27"]):
        assert subprocess.run([sys.executable, script, *args], capture_output=True).returncode != 0
