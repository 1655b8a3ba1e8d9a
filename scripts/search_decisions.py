"""The bracket that a transistor search's own decisions put on the comparator's trip, from the
waveforms that benches/trim_search.sp writes."""

import sys

import numpy as np

# value columns of trim_search.sp's wrdata line, each after its own time column
TAP, TREF, CLK, CMP, SWAP = 5, 7, 11, 13, 19
GAP_BEFORE = 0.1e-6   # tap read just before the strobe rises
DECIDE_AFTER = 1.9e-6  # the controller reads cmp one cycle after the strobe falls


def decisions(path, swap):
    """Tap - TREF (V) before each strobe in this swap position, and whether the search found the tap above the trip."""
    table = np.loadtxt(path, ndmin=2)
    if table.ndim != 2 or table.shape[1] != 20 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected 20 finite columns of trim_search's waveform")
    time = table[:, 0]
    mid = float(np.max(table[:, CLK])) / 2
    rises = np.nonzero((table[1:, CLK] > mid) & (table[:-1, CLK] <= mid))[0] + 1
    found = []
    for rise in rises:
        before = np.searchsorted(time, time[rise] - GAP_BEFORE)
        after = np.searchsorted(time, time[rise] + DECIDE_AFTER)
        if after >= len(time) or (table[before, SWAP] > mid) != swap:
            continue
        high = table[after, CMP] > mid
        found.append((table[before, TAP] - table[before, TREF], bool(high) != swap))
    if not found:
        raise ValueError(f"{path}: no strobe in swap position {int(swap)}")
    return found


def bracket(found):
    """Highest gap decided below the trip and lowest gap decided above it. A search that ends at
    code 0 or 63 has decisions on one side only, and gives no bracket."""
    below = [gap for gap, above in found if not above]
    above = [gap for gap, above in found if above]
    if not below or not above:
        raise ValueError("the search decided on one side of the trip only")
    low, high = max(below), min(above)
    if not low < high:
        raise ValueError(f"the decisions contradict each other: below up to {low:g} V, above from {high:g} V")
    return low, high


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: search_decisions.py SEARCH_WAVE_A SEARCH_WAVE_B")
    for name, path, swap in (("a", argv[1], False), ("b", argv[2], True)):
        low, high = bracket(decisions(path, swap))
        print(f"search_{name}_below_mv = {low * 1e3:.6g}")
        print(f"search_{name}_above_mv = {high * 1e3:.6g}")


if __name__ == "__main__":
    main(sys.argv)
