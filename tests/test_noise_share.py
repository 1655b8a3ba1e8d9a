import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import noise_share  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_case_groups_by_block():
    found = noise_share.shares(noise_share.read_entries(CASES / "noise2_print.txt"))
    assert found["ota"] == pytest.approx(5e-11)
    assert found["mirror"] == pytest.approx(4e-11)
    assert found["bench"] == pytest.approx(1e-12)
    assert "wedrv" not in found


def test_parts_are_not_counted_twice():
    entries = noise_share.read_entries(CASES / "noise2_print.txt")
    assert not any(name.endswith((".1overf", "_thermal", ".id")) for name in entries)


def test_power_sum_and_order():
    one = noise_share.shares({"m.xdut.xcore.xota.xm1.m": 3e-11, "m.xdut.xcore.xota.xm2.m": 4e-11})
    other = noise_share.shares({"m.xdut.xcore.xota.xm2.m": 4e-11, "m.xdut.xcore.xota.xm1.m": 3e-11})
    assert one["ota"] == pytest.approx(5e-11) == other["ota"]


def test_block_paths():
    assert noise_share.block_of("m.xdut.xcore.xmirror.xma.msky130_fd_pr__nfet_01v8") == "mirror"
    assert noise_share.block_of("m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt") == "ota"
    assert noise_share.block_of("r.rset") == "bench"


@pytest.mark.parametrize("name", ["trim_readings.txt", "noise2_garbled.txt", "no_such_file.txt"])
def test_bad_input_fails(name):
    with pytest.raises((ValueError, OSError)):
        noise_share.read_entries(CASES / name)
