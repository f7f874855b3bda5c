# ----------------------------------------------------------------------------
# reach.py  Trim code a die needs, by the design equation
# ----------------------------------------------------------------------------
"""Code that sets 4.000 MHz at 1.8 V and 27 C by the design equation.

    python3 -m taflo.reach

A command bench of signoff, run at the end corners under mismatch. R_H and
R_G are linear in the code, so the core's block bench at codes 0 and 63
gives the equation at any code, and the code is solved as a real number.
A die whose code lies outside the range prints it all the same, read off
the straight lines beyond their ends.
"""

import os
import sys

from taflo import measure, trimmed, waveform

SEARCH_STEPS = 60


def needed_code(low, high):
    """Real code at which the equation gives the target, by bisection.

    Frequency falls with the code. A target beyond either end is found on
    the lines extended by one range each way.
    """
    def frequency(code):
        return trimmed.equation(trimmed.values_at(low, high, code))

    first, last = -(trimmed.TRIM_CODES - 1), 2 * (trimmed.TRIM_CODES - 1)
    if not frequency(first) > trimmed.TARGET > frequency(last):
        raise trimmed.BenchError("the target lies beyond three ranges of code")
    for _ in range(SEARCH_STEPS):
        middle = (first + last) / 2
        if frequency(middle) > trimmed.TARGET:
            first = middle
        else:
            last = middle
    return (first + last) / 2


def main():
    try:
        corner = trimmed.Corner(os.environ)
        low = trimmed.core_values(corner, 0, trimmed.REFERENCE_VDD, trimmed.REFERENCE_TEMP)
        high = trimmed.core_values(corner, trimmed.TRIM_CODES - 1, trimmed.REFERENCE_VDD, trimmed.REFERENCE_TEMP)
        code = needed_code(low, high)
    except (trimmed.BenchError, OSError, waveform.WaveformError, measure.MeasureError) as error:
        print(f"reach: {error}", file=sys.stderr)
        return 1

    print(f"code_needed = {code:.4g}")
    print(f"f_code0_mhz = {trimmed.equation(low) / 1e6:.6g}")
    print(f"f_code63_mhz = {trimmed.equation(high) / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
