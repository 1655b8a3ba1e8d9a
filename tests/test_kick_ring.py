import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import kick_ring  # noqa: E402


def window(frequency=2e6, amplitude=1e-6, drift=True, length=30e-6, points=15001):
    time = np.linspace(10e-6, 10e-6 + length, points)
    value = 0.5 + amplitude * np.sin(2 * np.pi * frequency * time)
    if drift:
        value += 50e-3 * (1 - np.exp(-(time - 10e-6) / 80e-6))
    return time, value


def test_settling_drift_leaves_a_small_residual_with_few_crossings():
    time, value = window(amplitude=0)
    pp, count, _, _ = kick_ring.ring(time, value)
    assert pp < 1e-8
    assert count <= kick_ring.ORDER + 2


def test_ring_on_a_drift_is_read_with_its_amplitude_and_frequency():
    time, value = window()
    pp, _, frequency, decay = kick_ring.ring(time, value)
    # the fit takes up a little of the ring near the window's ends
    assert pp == pytest.approx(2e-6, rel=0.1)
    assert frequency == pytest.approx(2e6, rel=0.02)
    assert decay == pytest.approx(1, abs=0.05)


def test_decaying_ring_reads_a_smaller_second_half():
    time, value = window(drift=False)
    value = 0.5 + (value - 0.5) * np.exp(-(time - 10e-6) / 5e-6)
    assert kick_ring.ring(time, value)[3] < 0.2


def test_flat_node_has_no_crossings():
    time = np.linspace(0, 1e-5, 100)
    pp, count, frequency, _ = kick_ring.ring(time, np.full(100, 0.8))
    assert pp < 1e-12
    assert (count, frequency) == (0, 0.0)


def test_main_prints_figures_for_each_node(tmp_path, capsys):
    time, value = window()
    table = np.column_stack([time, value, np.full_like(time, 0.8)])
    path = tmp_path / "kick_case.txt"
    np.savetxt(path, table, header=" time v(a) v(b)", comments="")
    kick_ring.main(["kick_ring", str(tmp_path)])
    out = capsys.readouterr().out
    figures = [float(line.split("=")[1]) for line in out.splitlines() if line.startswith("ring_uv = ")]
    assert len(figures) == 2
    assert figures[0] == pytest.approx(2, rel=0.1)
    assert figures[1] < 1e-6


def test_missing_windows_fail(tmp_path):
    with pytest.raises(SystemExit):
        kick_ring.main(["kick_ring", str(tmp_path)])


def test_short_or_garbled_window_fails(tmp_path):
    path = tmp_path / "kick_short.txt"
    path.write_text(" time v(a)\n0 0.5\n1e-9 0.5\n")
    with pytest.raises(ValueError):
        kick_ring.read_window(path)
