import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import seed_agreement  # noqa: E402

CASES = Path(__file__).parent / "cases"
TRANSISTORS = CASES / "agreement_transistors.log"
MODEL = CASES / "agreement_model.log"


def read():
    return (seed_agreement.figures(TRANSISTORS, seed_agreement.TRANSISTOR_KEYS),
            seed_agreement.figures(MODEL, seed_agreement.MODEL_KEYS))


def test_known_differences():
    result = seed_agreement.agreement(*read())
    assert result["trips_in_search"] == 1
    assert result["trip_a_diff_mv"] == pytest.approx(-0.05)
    assert result["trip_b_diff_mv"] == pytest.approx(0.08)
    assert result["trip_diff_mv"] == pytest.approx(0.08)
    assert result["rt_diff_pct"] == pytest.approx((100.1 / 100.2 - 1) * 100)


def test_larger_trip_difference_in_either_position():
    transistors, model = read()
    model["cmp_trip_mv"] = 0.82
    result = seed_agreement.agreement(transistors, model)
    assert result["trip_diff_mv"] == pytest.approx(0.20)
    model["cmp_trip_mv"], model["cmp_trip_swap_mv"] = 0.57, -0.58
    assert seed_agreement.agreement(transistors, model)["trip_diff_mv"] == pytest.approx(0.20)


def test_trip_outside_the_search_bracket():
    transistors, model = read()
    transistors["trip_b_mv"] = 0.60
    assert seed_agreement.agreement(transistors, model)["trips_in_search"] == 0
    transistors["trip_b_mv"], transistors["trip_a_mv"] = -0.38, 0.45
    assert seed_agreement.agreement(transistors, model)["trips_in_search"] == 0


def test_other_code_fails():
    transistors, model = read()
    model["code_loaded"] = 65
    with pytest.raises(ValueError):
        seed_agreement.agreement(transistors, model)


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "transistors.log"
    log.write_text("".join(line + "\n" for line in TRANSISTORS.read_text().splitlines() if not line.startswith("trip_b_mv")))
    with pytest.raises(ValueError):
        seed_agreement.figures(log, seed_agreement.TRANSISTOR_KEYS)


@pytest.mark.parametrize("extra", ["rt_4u_kohm = 99.9\n", "trip_a_mv = nan\n"])
def test_repeated_or_garbled_figure_fails(tmp_path, extra):
    log = tmp_path / "transistors.log"
    log.write_text(TRANSISTORS.read_text().replace("flag = 0\n", "") + extra)
    with pytest.raises(ValueError):
        seed_agreement.figures(log, seed_agreement.TRANSISTOR_KEYS)
