"""Each block's share of the trimmed transimpedance and of the zero-current output, from the trim-point runs."""

import re
import sys
from pathlib import Path

TREF_V = 0.4
TEST_A = 4e-6
TARGET_OHM = 100e3
CODES = (32, 33)
WITH_COMPARATOR = ("all", "cmp")


def comparator_offset(text):
    """The comparator's term of the trim point (V): the mean of its trips in both swap positions,
    since the two searches cancel the rest."""
    found = re.findall(r"^offset_mean_mv = (\S+)$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"expected one offset_mean_mv line, found {len(found)}")
    return float(found[0]) * 1e-3


def points(text):
    """{(mode, code): (tap, out, readout, vcm error, cell current)} and the zero-current readout."""
    table = {}
    for line in re.findall(r"^point .*$", text, re.M):
        words = line.split()
        if len(words) != 8 or words[1] not in ("trim", "operation"):
            raise ValueError(f"unreadable point line: {line}")
        table[words[1], int(words[2])] = tuple(float(word) for word in words[3:])
    zero = re.findall(r"^zero (\S+)$", text, re.M)
    wanted = {(mode, code) for mode in ("trim", "operation") for code in CODES}
    if set(table) != wanted or len(zero) != 1:
        raise ValueError(f"expected points {sorted(wanted)} and one zero line")
    return table, float(zero[0])


def trimmed(table, offset_v):
    """Transimpedance (Ohm) in operation at the code, taken as continuous, where the tap meets TREF plus the offset."""
    low, high = (table["trim", code] for code in CODES)
    if high[0] == low[0]:
        raise ValueError("the tap does not move with the code")
    share = (TREF_V + offset_v - low[0]) / (high[0] - low[0])
    code_low, code_high = (table["operation", code] for code in CODES)
    readout = code_low[2] + share * (code_high[2] - code_low[2])
    current = (code_low[4] + code_high[4]) / 2
    if not abs(current - TEST_A) < 0.05 * TEST_A:
        raise ValueError(f"operating current {current:.4g} A is not the test current")
    return readout / current


def figures(name, text, offset_v):
    """The comparator moves only the trim point, so its run gives R_T alone."""
    table, zero = points(text)
    tap, out = table["trim", CODES[0]][:2]
    result = {f"rt_{name}_pct": (trimmed(table, offset_v) / TARGET_OHM - 1) * 100}
    if name != "cmp":
        result[f"zero_{name}_mv"] = zero * 1e3
        result[f"vcm_{name}_mv"] = table["trim", CODES[0]][3] * 1e3
        result[f"ratio_{name}_pct"] = (3 * tap / out - 1) * 100
    return result


def main(argv):
    offset_v = comparator_offset(Path(argv[1]).read_text())
    print(f"vc_mv = {offset_v * 1e3:.6g}")
    for name in argv[2:]:
        text = Path(f"point_{name}.log").read_text()
        for key, value in figures(name, text, offset_v if name in WITH_COMPARATOR else 0.0).items():
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
