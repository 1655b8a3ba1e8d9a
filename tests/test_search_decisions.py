import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import search_decisions  # noqa: E402

CASES = Path(__file__).parent / "cases"
WAVE_A = CASES / "search_wave_a.txt"
WAVE_B = CASES / "search_wave_b.txt"


def test_known_brackets():
    found = search_decisions.decisions(WAVE_A, False)
    assert len(found) == 6
    assert found[0] == (pytest.approx(0.4925e-3, abs=1e-7), False)
    assert search_decisions.bracket(found) == pytest.approx((0.4925e-3, 1.3905e-3), abs=1e-7)
    # search B's file also holds search A's race, whose strobes have swap low
    found = search_decisions.decisions(WAVE_B, True)
    assert len(found) == 6
    assert search_decisions.bracket(found) == pytest.approx((-0.3060e-3, 0.5573e-3), abs=1e-7)


def test_swapped_decisions_are_inverted():
    raced = search_decisions.decisions(WAVE_B, False)
    assert raced[0] == (pytest.approx(0.4925e-3, abs=1e-7), False)
    assert search_decisions.decisions(WAVE_A, False)[1][1] is True


def test_bracket_in_either_order():
    assert search_decisions.bracket([(2e-3, True), (1e-3, False), (1.5e-3, True)]) == (1e-3, 1.5e-3)
    assert search_decisions.bracket([(1.5e-3, True), (0.5e-3, False), (1e-3, False)]) == (1e-3, 1.5e-3)


@pytest.mark.parametrize("found", [[(1e-3, True), (2e-3, True)], [(1e-3, True), (2e-3, False)]])
def test_one_sided_or_contradicting_decisions_fail(found):
    with pytest.raises(ValueError):
        search_decisions.bracket(found)


def test_garbled_or_foreign_wave_fails(tmp_path):
    wave = tmp_path / "wave.txt"
    table = np.loadtxt(WAVE_A)
    np.savetxt(wave, table[:, :18])
    with pytest.raises(ValueError):
        search_decisions.decisions(wave, False)
    with pytest.raises(ValueError):
        search_decisions.decisions(WAVE_A, True)
