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
point and at 1.8 V and 27 C. The block runs of the fit are the same for
every point of a corner, for both temperatures of a mismatch sample and
for the model bench, and the loop run at 1.8 V and 27 C is the same for
every point of a corner, so the first point to need each runs it in the
shared folder and the others read its result. Drift is judged on the
nominal die alone, so a mismatch sample runs only its own loop.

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
FIRST_LOOK = 46e-6         # first look at the loop's reading after EN
LOOK_EVERY = 3e-6          # about one modulation cycle at 4 MHz
LONGEST = 90e-6            # end of the loop run at the latest
SETTLED = 2.5e-3           # two readings that agree this well end the run
LOOP_VECTORS = ["v(out)", post.RING, "v(en)", "v(vdd)", "i(vvdd)"]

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


def loop_settled(table):
    """True when the last FINAL modulation cycles of OUT read as the FINAL before them.

    The lock bench's reading is the mean over the last FINAL modulation
    cycles (9 us at 4 MHz). A loop settling as exp(-t/tau) with tau of 4
    to 7 us leaves the last reading 0.1 to 0.4 of the difference between
    the two from its settled value, so agreement within SETTLED leaves
    about 0.03 to 0.1 %. The lock bench's means wander by about 0.1 %
    at its tolerances, so a tighter test would seldom end a run. The
    tail at ff_hot is slower and leaves more (doc/failures.rst 8.6).
    """
    edges = post.clock_edges(table)
    count = post.MODULATION * post.FINAL
    if edges.size < 2 * count + 1:
        return False
    last = measure.mean_frequency(edges, count)
    before = measure.mean_frequency(edges[:-count], count)
    return abs(last / before - 1) < SETTLED


def loop_frequency(corner, code, vdd, temp, folder=None):
    """Locked frequency of the whole loop from transistors, in hertz.

    The lock bench runs from EN until its reading has settled
    (loop_settled), looked at every LOOK_EVERY from FIRST_LOOK on, and
    ends at LONGEST at the latest. A fixed end had to cover the slowest
    point, and at ff_hot, 0 C and 1.62 V 55 us did not.
    """
    def drive(session):
        session.command(f"save {' '.join(LOOP_VECTORS)}")
        session.start("1n", f"{LONGEST:.6g}", "3n", f"{FIRST_LOOK:.6g}")
        while True:
            table = waveform.read(session.write("lock.dat", LOOP_VECTORS), LOOP_VECTORS)
            now = float(table["time"][-1])
            if now >= LONGEST * 0.999 or loop_settled(table):
                return
            session.run_to(f"{now + LOOK_EVERY:.6g}")

    folder = corner.held("lock.sp", vdd, temp, {"code": code}, drive, folder)
    return float(post.lock(folder)["f_mhz"]) * 1e6


def shared_loop_frequency(corner, code, vdd, temp):
    """Locked frequency of a loop run that other points may share, in hertz."""
    params = {"code": code}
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


def mismatch_sample(corner):
    """True when the header draws the mismatch of a sample."""
    return any(line.replace(" ", "").lower() == ".parammc_mm_switch=1"
               for line in corner.header.splitlines())


def main():
    try:
        corner = Corner(os.environ)
        fit = model.searched_fit(corner, shared=True)
        code, searched = fit.search()
        charge = fit.parameters(corner.vdd, corner.temp)["vref_charge_fc"]
        predicted = fit.frequency(corner.vdd, corner.temp, code)

        # Drift is judged on the nominal die alone, so a sample runs one loop
        if mismatch_sample(corner):
            frequency, reference = loop_frequency(corner, code, corner.vdd, corner.temp), None
        else:
            frequency, reference = both_loops(corner, code)
    except (BenchError, OSError, ValueError, waveform.WaveformError, measure.MeasureError) as error:
        print(f"trimmed: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"f_mhz = {frequency / 1e6:.6g}")
    print(f"f_model_mhz = {predicted / 1e6:.6g}")
    print(f"agreement_pct = {abs(predicted / frequency - 1) * 100:.4g}")
    print(f"vref_charge_fc = {charge:.4g}")
    if reference is not None:
        print(f"drift_pct = {(frequency / reference - 1) * 100:.4g}")
        print(f"reference_mhz = {reference / 1e6:.6g}")
        print(f"reference_agreement_pct = {abs(searched / reference - 1) * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
