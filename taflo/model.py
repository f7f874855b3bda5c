# ----------------------------------------------------------------------------
# model.py  Frequency model of the loop and its trim search
# ----------------------------------------------------------------------------
"""Design equation with fitted parameters, and the start-up search on it.

    python3 -m taflo.model

The loop locks where the converter's mean output equals VREF less the
op-amp's input offset. With the charge q that the pair rotation takes from
VREF each converter period T_C = n/f, and the converter's charge error e
(the charge on C at the end of the window against I_F*T/2),

    V_REF = R_H*(I_R - q/T_C)
    V_FVC = M*I_R*R_G + (1 + e)*M*I_R*(n/(2*f))/C
    V_FVC = V_REF - V_OS

so, with R_D = R_H - M*R_G - V_OS/I_R and A = n*M*(1 + e)/(2*C),

    A/f = R_D - (q*R_H/(n*I_R))*f

whose root near A/R_D is the locked frequency. With q = 0 and e = 0 it is
the design equation

    f = n*M / (2*C*(R_H - M*R_G - V_OS/I_R))

with n VCO cycles a converter period, M the mirror ratio I_F/I_R, C the
converter capacitor, R_H and R_G the two trimmed strings (each linear in
the code), V_OS the op-amp's input offset and I_R the reference branch
current.

Each parameter is fitted at one corner to block runs on a small grid of
supply and temperature at codes 0 and 63 (Fit), and the search runs on
the fitted model at 1.8 V and 27 C. The search counts VCO cycles over
four reference periods and compares 32 times the count with 15625, which
is 32 times the 488.28125 cycles that 4.000 MHz gives in that window, so
the comparison is exact in integers.
"""

import json
import math
import os
import sys

import numpy as np

from taflo import post
from taflo.corner import BenchError, Corner

CYCLES = post.CYCLES            # VCO cycles per converter period
CODES = 64
TARGET_HZ = 4.0e6
REFERENCE_HZ = 32768.0
COUNT_PERIODS = 4
SETTLE_PERIODS = 2
TARGET_SCALED = 15625           # 32 * TARGET_HZ * COUNT_PERIODS / REFERENCE_HZ
COUNT_SCALE = 32

REFERENCE_VDD = 1.8
REFERENCE_TEMP = 27.0

# Parameters beyond the design equation, and the values that leave it as it is
DEFAULTS = {"vref_charge_fc": 0.0, "charge_error_pct": 0.0}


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
    values = dict(DEFAULTS, **parameters)
    r_h, r_g = strings(values, code)
    ratio = values["m_ratio"]
    current = values["i_r_na"] * 1e-9
    effective = r_h - ratio * r_g - values["offset_mv"] * 1e-3 / current
    if effective <= 0:
        raise ValueError("R_EFF is not positive")
    gain = CYCLES * ratio * (1 + values["charge_error_pct"] / 100) / (2 * values["c_pf"] * 1e-12)

    # Root of (q*R_H/(n*I_R))*f^2 - R_D*f + A = 0 near A/R_D
    loss = values["vref_charge_fc"] * 1e-15 * r_h / (CYCLES * current)
    discriminant = effective ** 2 - 4 * gain * loss
    if discriminant < 0:
        raise ValueError("the VREF charge leaves no lock point")
    return 2 * gain / (effective + math.sqrt(discriminant))


# ----------------------------------------------------------------------------
# Fit to block runs
# ----------------------------------------------------------------------------

# Block runs of the fit: supply, temperature and code. Both codes see all
# three temperatures, for the strings, and the five supply and temperature
# points hold the four ends of the range, where the rows are judged.
GRID = [
    (1.80, 27.0, 0), (1.80, 27.0, CODES - 1),
    (1.62, 0.0, 0), (1.98, 70.0, 0),
    (1.98, 0.0, CODES - 1), (1.62, 70.0, CODES - 1),
]

STRING_KEYS = {"r_h": "r_h_mohm", "r_g": "r_g_mohm"}
SURFACE_KEYS = ["m_ratio", "offset_mv", "i_r_na", "c_pf"]


def terms(vdd, temp):
    """Surface terms in supply and temperature: 1, dV, dT, dT^2, dV*dT."""
    supply = vdd - REFERENCE_VDD
    heat = temp - REFERENCE_TEMP
    return [1.0, supply, heat, heat * heat, supply * heat]


def fit_surface(points):
    """Coefficients of a surface through (vdd, temp, value) points.

    Terms the points cannot tell apart are dropped from the end of the
    list, so two temperatures give a line in temperature and one supply
    gives no supply term.
    """
    rows = np.array([terms(vdd, temp) for vdd, temp, _ in points])
    values = np.array([value for _, _, value in points])
    for count in range(rows.shape[1], 0, -1):
        columns = [0, 1, 2, 3, 4][:count]
        if count >= 2 and len({round(vdd, 6) for vdd, _, _ in points}) < 2:
            columns = [c for c in columns if c not in (1, 4)]
        matrix = rows[:, columns]
        if np.linalg.matrix_rank(matrix) == len(columns):
            solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
            coefficients = np.zeros(rows.shape[1])
            coefficients[columns] = solution
            return coefficients
    raise BenchError("no points to fit")


class Fit:
    """Model parameters against supply and temperature at one corner.

    R_H and R_G at codes 0 and 63 are each quadratic in temperature. The
    bypass switches, the only part of a string that moves with supply,
    are under 0.2 % of it. Every other parameter is a surface in supply
    and temperature (terms).
    """

    def __init__(self, runs):
        """runs: (vdd, temp, code, figures) of each block run."""
        self.runs = runs
        self.charges = []
        self.strings = {}
        for code in (0, CODES - 1):
            for name, key in STRING_KEYS.items():
                points = [(REFERENCE_VDD, temp, values[key])
                          for _, temp, run_code, values in runs if run_code == code]
                if not points:
                    raise BenchError(f"no block run at code {code}")
                self.strings[f"{name}{code}_mohm"] = fit_surface(points)
        self.surfaces = {}
        for key in SURFACE_KEYS + list(DEFAULTS):
            points = [(vdd, temp, values[key]) for vdd, temp, _, values in runs if key in values]
            if points:
                self.surfaces[key] = fit_surface(points)
            elif key not in DEFAULTS:
                raise BenchError(f"no block run printed {key}")

    def add_charge(self, vdd, temp, charge_fc):
        """Take the VREF charge of one block run into the fit."""
        self.charges.append((vdd, temp, charge_fc))
        self.surfaces["vref_charge_fc"] = fit_surface(self.charges)

    def parameters(self, vdd, temp):
        """Equation parameters at a supply and temperature."""
        row = np.array(terms(vdd, temp))
        heat = np.array(terms(REFERENCE_VDD, temp))
        values = {key: float(row @ c) for key, c in self.surfaces.items()}
        values.update({key: float(heat @ c) for key, c in self.strings.items()})
        return values

    def frequency(self, vdd, temp, code):
        """Model frequency in hertz."""
        return equation(self.parameters(vdd, temp), code)

    def search(self, phase=0.0):
        """Code the start-up search picks at 1.8 V and 27 C, and its frequency."""
        parameters = self.parameters(REFERENCE_VDD, REFERENCE_TEMP)
        code, _ = search(lambda trial: equation(parameters, trial), phase)
        return code, equation(parameters, code)


def block_runs(corner, shared=False):
    """Block runs of the fit through the corner's models and cells.

    With shared, the model bench and the trimmed points of a corner share
    the runs.
    """
    requests = [("core_values.sp", vdd, temp, {"code": code}) for vdd, temp, code in GRID]
    if shared:
        results = corner.shared_runs(requests)
    else:
        results = [corner.run(*request)[1] for request in requests]
    runs = []
    for (vdd, temp, code), values in zip(GRID, results):
        missing = [key for key in list(STRING_KEYS.values()) + SURFACE_KEYS if key not in values]
        if missing:
            raise BenchError(f"core_values printed no {', '.join(missing)}")
        runs.append((vdd, temp, code, values))
    return runs


# Clock of the charge bench, and its converter period
CHARGE_CLOCK_HZ = 4.0e6
CHARGE_PERIOD = CYCLES / CHARGE_CLOCK_HZ


def held_level(fit, vdd, temp, code):
    """VREF where the loop locks at a code, I_R*R_H, in volts."""
    parameters = fit.parameters(vdd, temp)
    r_h, _ = strings(parameters, code)
    return parameters["i_r_na"] * 1e-9 * r_h


def vref_charge(fit, vdd, temp, code, printed):
    """Charge taken from VREF per converter period, in fC, from a model_charge run.

    Statically the source takes I_R - V_REF/R_H. The rotation takes q a
    period more from VREF, so the source takes q/T less.
    """
    missing = [key for key in ("source_na", "held_v") if key not in printed]
    if missing:
        raise BenchError(f"model_charge printed no {', '.join(missing)}")
    parameters = fit.parameters(vdd, temp)
    r_h, _ = strings(parameters, code)
    static = parameters["i_r_na"] * 1e-9 - printed["held_v"] / r_h
    return (static - printed["source_na"] * 1e-9) * CHARGE_PERIOD * 1e15


def charge_request(fit, vdd, temp, code):
    """Bench, supply, temperature and parameters of a charge run."""
    level = round(held_level(fit, vdd, temp, code), 5)
    return ("model_charge.sp", vdd, temp, {"code": code, "vref": level})


def add_charge(corner, fit, vdd, temp, code, shared=False):
    """Run the charge bench at a point and take its charge into the fit."""
    request = charge_request(fit, vdd, temp, code)
    printed = corner.shared_runs([request])[0] if shared else corner.run(*request)[1]
    charge = vref_charge(fit, vdd, temp, code, printed)
    fit.add_charge(vdd, temp, charge)
    return charge


def searched_fit(corner, shared=False):
    """Fit at the corner with the VREF charge at 1.8 V and 27 C.

    The charge run needs a code, so the search runs first without it, and
    again with it. A code that then moves by one changes VREF by about
    1 %, and the charge by less than the fit can see.
    """
    fit = Fit(block_runs(corner, shared))
    code, _ = fit.search()
    add_charge(corner, fit, REFERENCE_VDD, REFERENCE_TEMP, code, shared)
    return fit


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


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

ENDS = [(1.62, 0.0), (1.62, 70.0), (1.98, 0.0), (1.98, 70.0)]


def figures(fit):
    """Search result and fitted parameters, as the model bench prints them."""
    code, frequency = fit.search()
    middle = fit.parameters(REFERENCE_VDD, REFERENCE_TEMP)
    r_h, r_g = strings(middle, code)

    # First-order temperature coefficients at 27 C, from the fitted curves
    def slope(key):
        cold, hot = (strings(fit.parameters(REFERENCE_VDD, REFERENCE_TEMP + step), code)
                     for step in (-0.5, 0.5))
        index = {"r_h": 0, "r_g": 1}[key]
        return (hot[index] - cold[index]) / (r_h, r_g)[index] * 1e6

    low, high = (fit.parameters(vdd, REFERENCE_TEMP)["m_ratio"] for vdd in (1.62, 1.98))
    drifts = [(fit.frequency(vdd, temp, code) / frequency - 1) * 100 for vdd, temp in ENDS]
    offsets = [abs(fit.parameters(vdd, temp)["offset_mv"]) for vdd, temp in ENDS + [(REFERENCE_VDD, REFERENCE_TEMP)]]
    return {
        "search_mhz": frequency / 1e6,
        "search_code": code,
        "f_code0_mhz": fit.frequency(REFERENCE_VDD, REFERENCE_TEMP, 0) / 1e6,
        "f_code63_mhz": fit.frequency(REFERENCE_VDD, REFERENCE_TEMP, CODES - 1) / 1e6,
        "m_ratio": middle["m_ratio"],
        "m_supply_pct": (high / low - 1) * 100,
        "k_ratio": middle["m_ratio"] * r_g / r_h,
        "tc_h_ppm": slope("r_h"),
        "tc_g_ppm": slope("r_g"),
        "offset_mv": middle["offset_mv"],
        "offset_largest_mv": max(offsets),
        "c_pf": middle["c_pf"],
        "i_r_na": middle["i_r_na"],
        "drift_lowest_pct": min(drifts),
        "drift_highest_pct": max(drifts),
        "vref_charge_fc": middle.get("vref_charge_fc", 0.0),
    }


def curves(fit):
    """Frequency against code at 1.8 V and 27 C, and against temperature at the searched code."""
    code, _ = fit.search()
    return {
        "search_code": code,
        "code": [[trial, fit.frequency(REFERENCE_VDD, REFERENCE_TEMP, trial) / 1e6]
                 for trial in range(CODES)],
        "temperature": [[vdd, temp, fit.frequency(vdd, temp, code) / 1e6]
                        for vdd in (1.62, REFERENCE_VDD, 1.98) for temp in range(0, 71, 5)],
        "grid": [[vdd, temp, code, values] for vdd, temp, code, values in fit.runs],
    }


def main():
    try:
        corner = Corner(os.environ)
        fit = searched_fit(corner, shared=True)
        results = figures(fit)

        # Curves for the records, beside the runs
        record = dict(curves(fit), search_mhz=results["search_mhz"],
                      corner=os.environ.get("SIGNOFF_CORNER", ""), seed=os.environ.get("SIGNOFF_SEED", ""))
        with open(os.path.join(corner.folder, "model.json"), "w") as out:
            json.dump(record, out, indent=1)
    except (BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
