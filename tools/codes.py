#!/usr/bin/env python3
"""Code error of the converter against its ideal transfer function."""

import math
import re
import sys

BITS = 10
FULL_SCALE_V = 1.0
LSB_V = FULL_SCALE_V / 2 ** (BITS - 1)
MID_CODE = 2 ** (BITS - 1)
TOP_CODE = 2 ** BITS - 1

CODE_LINE = re.compile(r"^\s*code\s*=\s*(\S+)\s*$")


def ideal_code(vin_v):
    """floor(Vin/LSB + 512), clamped to 0..1023."""
    if not isinstance(vin_v, (int, float)) or not math.isfinite(vin_v):
        raise ValueError(f"input voltage {vin_v!r} is not a finite number")
    return min(TOP_CODE, max(0, math.floor(vin_v / LSB_V + MID_CODE)))


def code_centre_v(code):
    """The input at the middle of a code's step."""
    if not isinstance(code, int) or not 0 <= code <= TOP_CODE:
        raise ValueError(f"code {code!r} is outside 0..{TOP_CODE}")
    return (code - MID_CODE + 0.5) * LSB_V


def nearest_centre_v(vin_v):
    """Moves an input to the centre of the code that it falls in."""
    return code_centre_v(ideal_code(vin_v))


def worst_error(vins_v, codes):
    """Largest |code - ideal| in LSB over paired inputs and codes."""
    if len(vins_v) != len(codes):
        raise ValueError(f"{len(codes)} codes for {len(vins_v)} inputs")
    if not codes:
        raise ValueError("no codes to judge")
    worst = 0
    for vin, code in zip(vins_v, codes):
        if not isinstance(code, int) or not 0 <= code <= TOP_CODE:
            raise ValueError(f"code {code!r} is outside 0..{TOP_CODE}")
        worst = max(worst, abs(code - ideal_code(vin)))
    return worst


def read_codes(text):
    """Codes printed as 'code = N' lines, in order; any garbled code line is an error."""
    codes = []
    for line in text.splitlines():
        match = CODE_LINE.match(line)
        if not match:
            continue
        if not re.fullmatch(r"\d+", match[1]):
            raise ValueError(f"garbled code line: {line.strip()!r}")
        codes.append(int(match[1]))
    return codes


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: codes.py INPUTS_FILE LOG_FILE  (one input voltage a line; a log with 'code = N' lines)")
    with open(argv[1]) as handle:
        vins = [float(line) for line in handle if line.strip()]
    with open(argv[2]) as handle:
        codes = read_codes(handle.read())
    print(f"code_error_lsb = {worst_error(vins, codes)}")


if __name__ == "__main__":
    main(sys.argv)
