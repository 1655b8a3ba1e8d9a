"""Trim code to load at a temperature: the stored production code plus the offset of its temperature band.

Codes are the controller's 7-bit codes in half-LSB units (trim5..trim0 and the half bit), and the
band offsets are whole LSB.
"""

import math
import sys

# T-NETWORK AND LADDER
TC_PPM_K = 513.0  # R_T at code 32, untrimmed, ladder bench at every corner
LSB_OHM = 741.0  # ladder bench at tt, trim mode
TARGET_OHM = 100e3
TRIM_TEMP_C = 27.0
CODES_PER_K = TC_PPM_K * 1e-6 * TARGET_OHM / LSB_OHM

# BAND TABLE
# Lowest temperature of each band and its offset. The edges sit 14.4 K apart, about one LSB of
# drift, centred on the trim temperature. R_T rises with temperature, so the offset falls.
BANDS = (
    (0.0, 2),
    (5.0, 1),
    (20.0, 0),
    (34.0, -1),
    (49.0, -2),
    (63.0, -3),
)
TEMP_MAX_C = 70.0
CODE_MAX = 127


def offset(temp_c):
    """Signed code offset for a temperature in C, from 0 to 70 C."""
    temp_c = float(temp_c)
    if not math.isfinite(temp_c) or not BANDS[0][0] <= temp_c <= TEMP_MAX_C:
        raise ValueError(f"temperature {temp_c} C is outside {BANDS[0][0]:g} to {TEMP_MAX_C:g} C")
    return [code_offset for lowest, code_offset in BANDS if temp_c >= lowest][-1]


def parse_code(text):
    """A stored 7-bit code, given as a whole number."""
    code = int(str(text).strip(), 10)
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"code {code} is outside 0 to {CODE_MAX}")
    return code


def code_in(stored_code, temp_c):
    """Code for code_in at this temperature. The ladder ends at 0 and 127, so the sum is held there."""
    return min(CODE_MAX, max(0, parse_code(stored_code) + 2 * offset(temp_c)))


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: trim_temperature.py STORED_CODE TEMP_C")
    print(code_in(argv[1], argv[2]))


if __name__ == "__main__":
    main(sys.argv)
