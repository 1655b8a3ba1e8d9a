"""Each block's share of the integrated input noise, from ngspice's noise2 plot."""

import math
import os
import re
import sys
from pathlib import Path

# where an element lies in the macro: first path match wins
BLOCKS = [
    ("ota", r"xdut\.xcore\.xota\."),
    ("mirror", r"xdut\.xcore\.xmirror\."),
    ("wedrv", r"xdut\.xwe\."),
    ("tia", r"xdut\.xtia\."),
    ("vcm", r"xdut\.xvcm\."),
    ("bias", r"xdut\.xbias\."),
    ("cmp", r"xdut\.xcmp\."),
    ("macro", r"xdut\."),
    ("bench", r""),
]
# per-mechanism parts of an element's entry
PART = re.compile(r"(\.(1overf|id|ig[bds]|rb\w*|rd|rg|rs)|_(1overf|thermal))$")


def read_entries(path):
    """{element path: rms input-referred noise}, from `print all` of noise2."""
    entries = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^inoise_total[._](\S+) = (\S+)$", line.strip())
        if match and not PART.search(match[1]):
            entries[match[1]] = float(match[2])
    if not entries:
        raise ValueError(f"{path}: no per-element inoise_total entries")
    if not all(math.isfinite(value) and value >= 0 for value in entries.values()):
        raise ValueError(f"{path}: an entry is negative or not finite")
    return entries


def block_of(element):
    for name, pattern in BLOCKS:
        if re.search(pattern, element):
            return name
    return "bench"


def shares(entries):
    """{block: rms noise}, adding each block's elements in power."""
    power = {}
    for element, value in entries.items():
        block = block_of(element)
        power[block] = power.get(block, 0.0) + value**2
    return {block: math.sqrt(total) for block, total in power.items()}


def main(argv):
    path = Path(argv[1] if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"], "noise2.txt"))
    found = shares(read_entries(path))
    for block, _ in BLOCKS:
        if block in found:
            print(f"share_{block}_pa = {found[block] * 1e12:.5g}")


if __name__ == "__main__":
    main(sys.argv)
