# ----------------------------------------------------------------------------
# model.py  Frequency model of the loop and its trim search
# ----------------------------------------------------------------------------
"""Design equation with fitted parameters, and the start-up search on it.

The loop locks where the converter's mean output equals VREF, so

    f = n*M / (2*C*(R_H - M*R_G - V_OS/I_R))

with n VCO cycles a converter period, M the mirror ratio I_F/I_R, C the
converter capacitor, R_H and R_G the two trimmed strings (each linear in
the code), V_OS the op-amp's input offset and I_R the reference branch
current.

The search counts VCO cycles over four reference periods and compares
32 times the count with 15625, which is 32 times the 488.28125 cycles
that 4.000 MHz gives in that window, so the comparison is exact in
integers.
"""

import math

from taflo import post

CYCLES = post.CYCLES            # VCO cycles per converter period
CODES = 64
TARGET_HZ = 4.0e6
REFERENCE_HZ = 32768.0
COUNT_PERIODS = 4
SETTLE_PERIODS = 2
TARGET_SCALED = 15625           # 32 * TARGET_HZ * COUNT_PERIODS / REFERENCE_HZ
COUNT_SCALE = 32


# ----------------------------------------------------------------------------
# Design equation
# ----------------------------------------------------------------------------

def strings(parameters, code):
    """R_H and R_G in ohms at a code, on straight lines from codes 0 and 63."""
    share = code / (CODES - 1)
    r_h = parameters["r_h0_mohm"] + share * (parameters["r_h63_mohm"] - parameters["r_h0_mohm"])
    r_g = parameters["r_g0_mohm"] + share * (parameters["r_g63_mohm"] - parameters["r_g0_mohm"])
    return r_h * 1e6, r_g * 1e6


def equation(parameters, code):
    """Locked frequency in hertz at a code."""
    r_h, r_g = strings(parameters, code)
    ratio = parameters["m_ratio"]
    offset = parameters["offset_mv"] * 1e-3 / (parameters["i_r_na"] * 1e-9)
    effective = r_h - ratio * r_g - offset
    if effective <= 0:
        raise ValueError("R_EFF is not positive")
    return CYCLES * ratio / (2 * parameters["c_pf"] * 1e-12 * effective)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def count(frequency_hz, phase=0.0):
    """VCO cycles counted in the window, for a window phase in [0, 1)."""
    return math.floor(frequency_hz * COUNT_PERIODS / REFERENCE_HZ + phase)


def above(cycles):
    """True where a count is at or above the target."""
    return COUNT_SCALE * cycles >= TARGET_SCALED


def distance(cycles):
    """Scaled distance of a count from the target."""
    return abs(COUNT_SCALE * cycles - TARGET_SCALED)


def search(frequency_of, phase=0.0):
    """Code the start-up search settles on, and the counts it made.

    frequency_of(code) gives the VCO frequency in hertz. A higher code
    gives a lower frequency, so a bit is kept where the count at the trial
    code is still at or above the target. The two codes that bracket the
    target are then counted again and the nearer kept; code 63 is kept
    alone, because it has no upper neighbour.
    """
    counts = []

    # Successive approximation from the MSB
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        cycles = count(frequency_of(trial), phase)
        counts.append((trial, cycles))
        if above(cycles):
            code = trial
    if code == CODES - 1:
        return code, counts

    # Nearer of the two neighbours
    lower = count(frequency_of(code), phase)
    upper = count(frequency_of(code + 1), phase)
    counts += [(code, lower), (code + 1, upper)]
    if distance(upper) < distance(lower):
        code += 1
    return code, counts
