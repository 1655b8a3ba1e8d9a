"""The comparator's trip at the tap in both swap positions, from the strobe_trip lines of benches/trip_strobe.sp."""

import os
import sys

from model_params import tagged_lines


def trips(path):
    """Trip at the tap (V) with the inputs in place and swapped; each gap bracket must hold its trip."""
    rows = tagged_lines(path, "strobe_trip", 4)
    if sorted(rows[:, 0]) != [0, 1]:
        raise ValueError(f"{path}: expected one strobe_trip line for swap 0 and one for swap 1")
    found = {}
    for position, trip, below, above in rows:
        if not below < above or not below <= trip <= above:
            raise ValueError(f"{path}: the gaps {below:g} and {above:g} do not bracket the trip in position {position:g}")
        found[int(position)] = trip
    return found[0], found[1]


def main(argv):
    if len(argv) > 2:
        raise SystemExit("usage: trip_strobe.py [TRIP_LOG]")
    trip_a, trip_b = trips(argv[1] if len(argv) == 2 else os.path.join(os.environ["SIGNOFF_DIR"], "run.log"))
    print(f"trip_a_mv = {trip_a * 1e3:.6g}")
    print(f"trip_b_mv = {trip_b * 1e3:.6g}")
    print(f"cmp_offset_mv = {abs(trip_a - trip_b) / 2 * 1e3:.6g}")


if __name__ == "__main__":
    main(sys.argv)
