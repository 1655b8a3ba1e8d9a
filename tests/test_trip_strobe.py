import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import trip_strobe  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_known_trips():
    assert trip_strobe.trips(CASES / "trip_strobe.log") == pytest.approx((0.62e-3, -0.38e-3))


def test_offset_is_half_the_difference(capsys):
    trip_strobe.main(["trip_strobe", str(CASES / "trip_strobe.log")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["trip_a_mv"]) == pytest.approx(0.62)
    assert float(printed["trip_b_mv"]) == pytest.approx(-0.38)
    assert float(printed["cmp_offset_mv"]) == pytest.approx(0.5)


@pytest.mark.parametrize("name", ["trip_strobe_one.log", "trip_strobe_unbracketed.log", "model_seed.log"])
def test_bad_log_fails(name):
    with pytest.raises(ValueError):
        trip_strobe.trips(CASES / name)
