# ----------------------------------------------------------------------------
# trimmed.py  Frequency after trim at one supply and temperature
# ----------------------------------------------------------------------------
"""Pick the trim code by the design equation, then run the loop at a point.

    python3 -m taflo.trimmed

A command bench of signoff. It reads the corner from SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP and works in SIGNOFF_DIR.

The design equation is f = n*M / (2*C*R_EFF) with R_EFF = R_H - M*R_G,
and the op-amp's input offset V_OS (its output less its input as a
follower) moves the lock point to V_FVC = V_REF - V_OS, which adds
-V_OS/I_R to R_EFF.
R_H and R_G are linear in the code, so two block runs at codes 0 and 63
place the code, and block runs at its neighbours pick the nearest. The
loop then runs at that code at the point and at 1.8 V and 27 C. The run
at 1.8 V and 27 C is the same for every point of a corner, and for both
temperatures of a mismatch sample, so the first point to need it runs it
beside the point folders and the others read its result.
"""

import fcntl
import hashlib
import os
import re
import subprocess
import sys

from taflo import measure, post, waveform

N = post.CYCLES             # VCO cycles per converter period
TARGET = 4.0e6
TRIM_CODES = 64
REFERENCE_VDD = 1.8
REFERENCE_TEMP = 27.0
LOOP_TIME = "55u"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


class BenchError(RuntimeError):
    """A simulation failed or printed less than it should."""


class Corner:
    """The corner's models and cells, and a place to run decks in."""

    def __init__(self, environ):
        try:
            self.header = open(environ["SIGNOFF_HEADER"]).read()
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = environ["SIGNOFF_DIR"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except (KeyError, OSError, ValueError) as error:
            raise BenchError(f"signoff environment incomplete: {error}") from None
        self.root = os.getcwd()
        self.runs = 0

    def deck(self, bench, vdd, temp, params):
        """Deck text: the bench with this corner's models at a supply and temperature."""
        with open(os.path.join(self.root, "benches", bench)) as source:
            title, *body = source.read().replace("$ROOT", self.root).rstrip().splitlines()
        if body and body[-1].strip().lower() == ".end":
            body.pop()
        header = "\n".join(line for line in self.header.splitlines()
                           if not line.lower().startswith((".temp", ".param vdd")))
        overrides = " ".join(f"{name}={value}" for name, value in params.items())
        return "\n".join([
            title, header, f".include {self.netlist}", *body,
            f".temp {temp}", f".param vdd={vdd}",
            f".param {overrides}" if overrides else "", ".end", ""])

    def run(self, bench, vdd, temp, params, folder=None):
        """Run a bench in a folder of its own; return the folder and its printed figures."""
        if folder is None:
            self.runs += 1
            folder = os.path.join(self.folder, f"run{self.runs:02d}_{bench.split('.')[0]}")
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, "run.sp")
        with open(path, "w") as deck:
            deck.write(self.deck(bench, vdd, temp, params))

        # One thread, batch mode, log kept beside the deck
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "run.log"), "w") as log:
            log.write(result.stdout + result.stderr)
        errors = [line for line in (result.stdout + result.stderr).splitlines()
                  if line.lstrip().lower().startswith("error")]
        if result.returncode or errors:
            raise BenchError(f"{folder}: ngspice failed: {(errors or ['exit status'])[0]}")

        figures = {}
        for line in result.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        return folder, figures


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


def pick_code(corner):
    """Code nearest the target by the equation at 1.8 V and 27 C."""
    low = core_values(corner, 0, REFERENCE_VDD, REFERENCE_TEMP)
    high = core_values(corner, TRIM_CODES - 1, REFERENCE_VDD, REFERENCE_TEMP)

    # Interpolate the strings in code, then compare the neighbours by simulation
    def at(code):
        return values_at(low, high, code)

    guess = min(range(TRIM_CODES), key=lambda code: abs(equation(at(code)) - TARGET))
    known = {0: low, TRIM_CODES - 1: high}
    candidates = {}
    for code in range(max(guess - 1, 0), min(guess + 2, TRIM_CODES)):
        values = known[code] if code in known else core_values(corner, code, REFERENCE_VDD, REFERENCE_TEMP)
        candidates[code] = equation(values)
    return min(candidates, key=lambda code: abs(candidates[code] - TARGET))


def loop_frequency(corner, code, vdd, temp, folder=None):
    """Locked frequency of the whole loop from transistors, in hertz.

    The loop locks within 35 us at every corner, so the lock bench runs for
    LOOP_TIME and is read on its last three modulation cycles (36 VCO
    cycles).
    """
    folder, _ = corner.run("lock.sp", vdd, temp, {"code": code, "tstop": LOOP_TIME}, folder)
    return float(post.lock(folder)["f_mhz"]) * 1e6


def shared_loop_frequency(corner, code, vdd, temp):
    """Locked frequency of a loop run that other points may share, in hertz.

    The run is named by its deck, with the cells' text in place of their
    path and without comments, so only identical runs share it. Other
    points wait on its lock while it runs. A failed run leaves no result,
    and the next point to ask runs it again.
    """
    deck = corner.deck("lock.sp", vdd, temp, {"code": code, "tstop": LOOP_TIME})
    with open(corner.netlist, "rb") as cells:
        cells_hash = hashlib.sha256(cells.read()).hexdigest()
    lines = [cells_hash if line == f".include {corner.netlist}" else line
             for line in deck.splitlines()
             if not line.startswith("*")]
    key = hashlib.sha256("\n".join(lines).encode()).hexdigest()[:16]
    folder = os.path.join(os.path.dirname(corner.folder), f"shared_{key}")
    os.makedirs(folder, exist_ok=True)

    # One run, the rest wait
    result = os.path.join(folder, "f_mhz")
    with open(os.path.join(folder, "lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not os.path.exists(result):
            frequency = loop_frequency(corner, code, vdd, temp, folder)
            with open(result + ".part", "w") as out:
                out.write(f"{frequency / 1e6:.12g}\n")
            os.replace(result + ".part", result)
        with open(result) as found:
            return float(found.read()) * 1e6


def main():
    try:
        corner = Corner(os.environ)
        code = pick_code(corner)
        predicted = equation(core_values(corner, code, corner.vdd, corner.temp))
        frequency = loop_frequency(corner, code, corner.vdd, corner.temp)
        reference = shared_loop_frequency(corner, code, REFERENCE_VDD, REFERENCE_TEMP)
    except (BenchError, OSError, waveform.WaveformError, measure.MeasureError) as error:
        print(f"trimmed: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"f_mhz = {frequency / 1e6:.6g}")
    print(f"f_equation_mhz = {predicted / 1e6:.6g}")
    print(f"agreement_pct = {abs(predicted / frequency - 1) * 100:.4g}")
    print(f"drift_pct = {(frequency / reference - 1) * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
