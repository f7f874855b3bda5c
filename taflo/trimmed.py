# ----------------------------------------------------------------------------
# trimmed.py  Frequency after trim at one supply and temperature
# ----------------------------------------------------------------------------
"""Pick the trim code by the model's search, then run the loop at a point.

    python3 -m taflo.trimmed

A command bench of signoff. It reads the corner from SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP and works in SIGNOFF_DIR.

The model (taflo.model) is fitted to the core's block runs at the corner,
its search picks the code at 1.8 V and 27 C, and its frequency at the
point is compared with the loop's. The loop runs at that code at the
point and at 1.8 V and 27 C. The block runs of the fit and the loop run
at 1.8 V and 27 C are the same for every point of a corner, and for both
temperatures of a mismatch sample, so the first point to need each runs
it beside the point folders and the others read its result.

The charge that the pair rotation takes from VREF enters the model from
its one charge run at 1.8 V and 27 C. Charge runs at each point took
about 15 minutes each in a clean-clone run, so the points make none.

The design equation (equation, values_at) stays for the reach bench,
which solves for a real code from two block runs.
"""

import concurrent.futures
import os
import sys

from taflo import measure, model, post, waveform
from taflo.corner import BenchError, Corner

N = post.CYCLES             # VCO cycles per converter period
TARGET = 4.0e6
TRIM_CODES = 64
REFERENCE_VDD = 1.8
REFERENCE_TEMP = 27.0
LOOP_TIME = "55u"

def core_values(corner, code, vdd, temp):
    """Block values of the core at a code, supply and temperature."""
    _, figures = corner.run("core_values.sp", vdd, temp, {"code": code})
    needed = ["r_h_mohm", "r_g_mohm", "m_ratio", "c_pf", "i_r_na", "offset_mv"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BenchError(f"core_values printed no {', '.join(missing)}")
    return figures


def equation(values):
    """Design equation f = n*M / (2*C*(R_EFF - V_OS/I_R)), in hertz."""
    ratio = values["m_ratio"]
    offset = values["offset_mv"] * 1e-3 / (values["i_r_na"] * 1e-9)
    effective = (values["r_h_mohm"] - ratio * values["r_g_mohm"]) * 1e6 - offset
    if effective <= 0:
        raise BenchError("R_EFF is not positive")
    return N * ratio / (2 * values["c_pf"] * 1e-12 * effective)


def values_at(low, high, code):
    """Block values at a real code, on straight lines from codes 0 and 63."""
    share = code / (TRIM_CODES - 1)
    return {name: low[name] + share * (high[name] - low[name]) for name in low}


def loop_frequency(corner, code, vdd, temp, folder=None):
    """Locked frequency of the whole loop from transistors, in hertz.

    The loop locks within 35 us at every corner, so the lock bench runs for
    LOOP_TIME and is read on its last three modulation cycles (36 VCO
    cycles).
    """
    folder, _ = corner.run("lock.sp", vdd, temp, {"code": code, "tstop": LOOP_TIME}, folder)
    return float(post.lock(folder)["f_mhz"]) * 1e6


def shared_loop_frequency(corner, code, vdd, temp):
    """Locked frequency of a loop run that other points may share, in hertz."""
    params = {"code": code, "tstop": LOOP_TIME}
    figures = corner.shared("lock.sp", vdd, temp, params, lambda folder: {
        "f_mhz": loop_frequency(corner, code, vdd, temp, folder) / 1e6})
    return figures["f_mhz"] * 1e6


def both_loops(corner, code):
    """Loop frequency at the point and at 1.8 V and 27 C, run side by side.

    Run the shared loop at 1.8 V and 27 C in a thread beside the point's
    own, so that the points of a corner that wait on it wait no longer
    than their own loop takes.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        shared = pool.submit(shared_loop_frequency, corner, code, REFERENCE_VDD, REFERENCE_TEMP)
        frequency = loop_frequency(corner, code, corner.vdd, corner.temp)
        return frequency, shared.result()


def main():
    try:
        corner = Corner(os.environ)
        fit = model.searched_fit(corner, shared=True)
        code, searched = fit.search()
        charge = fit.parameters(corner.vdd, corner.temp)["vref_charge_fc"]
        predicted = fit.frequency(corner.vdd, corner.temp, code)
        frequency, reference = both_loops(corner, code)
    except (BenchError, OSError, ValueError, waveform.WaveformError, measure.MeasureError) as error:
        print(f"trimmed: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"f_mhz = {frequency / 1e6:.6g}")
    print(f"f_model_mhz = {predicted / 1e6:.6g}")
    print(f"agreement_pct = {abs(predicted / frequency - 1) * 100:.4g}")
    print(f"drift_pct = {(frequency / reference - 1) * 100:.4g}")
    print(f"reference_mhz = {reference / 1e6:.6g}")
    print(f"reference_agreement_pct = {abs(searched / reference - 1) * 100:.4g}")
    print(f"vref_charge_fc = {charge:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
