# ----------------------------------------------------------------------------
# logic.py  Search logic against the model, and its reset test
# ----------------------------------------------------------------------------
"""Run the search RTL in Icarus on dies made from the design equation.

    python3 -m taflo.logic

A command bench of signoff with no corners. It works in $SIGNOFF_DIR (or
the folder given as its argument), writes each die's frequency at every
code and the codes of the model's search, compiles rtl/ with the bench
benches/logic/search_bench.sv and prints

    failures          dies whose code or frequency the bench rejects
    unknown_outputs   output samples that were X or Z after reset

The dies spread the block values of the three corners over and beyond the
corners, so that some need the ends of the trim and some lie beyond them.
The count of a window can hold one cycle more or less with its phase, so
the model's search runs at both extremes of phase and either code passes.
Any missing tool, crash, unparsed line or missing die fails the bench.
"""

import os
import random
import re
import shutil
import subprocess
import sys

from taflo import model

SEED = 20261224
RANDOM_DIES = 24
RANDOM_LIMIT = 1.15         # corner offsets, ss_cold at -1 and ff_hot at +1
SPREAD_LIMIT = 1.45
PHASE_TOP = 1.0 - 1e-9      # the window's latest phase
TOLERANCE = 0.01            # share of 4.000 MHz at the found code
RING_TOP_HZ = 12.0e6        # ring's highest frequency, counter's reach
RING_FLOOR_HZ = 2.0e6
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["taflo_clock_gate.sv", "taflo_reset_synchroniser.sv", "taflo_synchroniser.sv",
       "taflo_window.sv", "taflo_search.sv"]
BENCH = os.path.join("benches", "logic", "search_bench.sv")

# Block values of the core at codes 0 and 63, typed in from
# `signoff sim signoff/taflo.toml core_values --corner C --at code=N`, a
# development run of commit 71b13b6 with the core extracted and the other
# blocks as schematics, each corner at its own supply and temperature.
BLOCK_VALUES = {
    "tt": {
        0: dict(r_h_mohm=1.7466, r_g_mohm=0.50481, m_ratio=2.0, c_pf=1.0254,
                i_r_na=199.95, offset_mv=0.0060922),
        63: dict(r_h_mohm=3.3371, r_g_mohm=0.96317, m_ratio=2.001, c_pf=1.0248,
                 i_r_na=199.95, offset_mv=0.0060742),
    },
    "ss_cold": {
        0: dict(r_h_mohm=1.4594, r_g_mohm=0.43754, m_ratio=2.0, c_pf=0.90852,
                i_r_na=219.36, offset_mv=0.0081136),
        63: dict(r_h_mohm=2.787, r_g_mohm=0.83447, m_ratio=2.0003, c_pf=0.90837,
                 i_r_na=219.36, offset_mv=0.008087),
    },
    "ff_hot": {
        0: dict(r_h_mohm=2.0512, r_g_mohm=0.59622, m_ratio=2.0, c_pf=1.1491,
                i_r_na=190.84, offset_mv=0.0058824),
        63: dict(r_h_mohm=3.9199, r_g_mohm=1.1371, m_ratio=2.0032, c_pf=1.1497,
                 i_r_na=190.84, offset_mv=0.0059107),
    },
}

# Spread of one die about its corner offset
MISMATCH = dict(r_h=0.003, r_g=0.003, m_ratio=0.0003, c_pf=0.002, offset_mv=0.015)

RESULT = re.compile(
    r"^die (\d+) code (\d+) model (\d+) (\d+) f_mhz ([0-9.]+) beyond ([01]) "
    r"periods ([0-9.]+) (pass|fail)$")
FIGURE = re.compile(r"^(\w+) = ([0-9]+(?:\.[0-9]+)?)$")
TIMING = ("settle_periods_least", "settle_periods_most", "window_periods_least",
          "window_periods_most")


class BenchError(RuntimeError):
    """A tool is missing, a run failed or its output could not be read."""


# ----------------------------------------------------------------------------
# Dies
# ----------------------------------------------------------------------------

def corner_parameters(name):
    """Parameters of the design equation at a corner."""
    low, high = BLOCK_VALUES[name][0], BLOCK_VALUES[name][63]
    return {
        "r_h0_mohm": low["r_h_mohm"], "r_h63_mohm": high["r_h_mohm"],
        "r_g0_mohm": low["r_g_mohm"], "r_g63_mohm": high["r_g_mohm"],
        "m_ratio": (low["m_ratio"] + high["m_ratio"]) / 2,
        "c_pf": (low["c_pf"] + high["c_pf"]) / 2,
        "i_r_na": (low["i_r_na"] + high["i_r_na"]) / 2,
        "offset_mv": (low["offset_mv"] + high["offset_mv"]) / 2,
    }


def spread(offset):
    """Parameters on straight lines through tt and one end corner, at an offset."""
    typical = corner_parameters("tt")
    end = corner_parameters("ff_hot" if offset > 0 else "ss_cold")
    share = abs(offset)
    return {key: typical[key] + share * (end[key] - typical[key]) for key in typical}


def mismatch(parameters, generator):
    """One die's draw about its parameters."""
    die = dict(parameters)
    for key in ("r_h0_mohm", "r_h63_mohm"):
        die[key] *= 1 + generator.gauss(0, MISMATCH["r_h"])
    for key in ("r_g0_mohm", "r_g63_mohm"):
        die[key] *= 1 + generator.gauss(0, MISMATCH["r_g"])
    die["m_ratio"] *= 1 + generator.gauss(0, MISMATCH["m_ratio"])
    die["c_pf"] *= 1 + generator.gauss(0, MISMATCH["c_pf"])
    die["offset_mv"] += generator.gauss(0, MISMATCH["offset_mv"])
    return die


class Die:
    """One die: its frequency at every code and the model's codes."""

    def __init__(self, index, label, frequencies, phase):
        self.index = index
        self.label = label
        self.frequencies = frequencies
        self.phase = phase
        lowest, _ = model.search(lambda code: frequencies[code], 0.0)
        highest, _ = model.search(lambda code: frequencies[code], PHASE_TOP)
        self.codes = (lowest, highest)
        self.beyond = not min(frequencies) <= model.TARGET_HZ <= max(frequencies)
        self.end_code = model.CODES - 1 if min(frequencies) > model.TARGET_HZ else 0


def make_dies(seed=SEED):
    """Fixed dies at the corners and ends, random dies between, and two ring limits."""
    generator = random.Random(seed)
    offsets = [("tt", 0.0), ("ss_cold", -1.0), ("ff_hot", 1.0),
               ("ss_end", -1.2), ("ff_end", 1.2),
               ("ss_beyond", -SPREAD_LIMIT), ("ff_beyond", SPREAD_LIMIT)]
    offsets += [("random", generator.uniform(-RANDOM_LIMIT, RANDOM_LIMIT))
                for _ in range(RANDOM_DIES)]
    dies = []
    for label, offset in offsets:
        parameters = spread(offset)
        if label == "random":
            parameters = mismatch(parameters, generator)
        frequencies = [model.equation(parameters, code) for code in range(model.CODES)]
        dies.append(Die(len(dies), f"{label} {offset:+.3f}", frequencies, generator.random()))

    # Ring held at its top or floor at every code, as a loop that cannot lock
    for label, frequency in (("ring_top", RING_TOP_HZ), ("ring_floor", RING_FLOOR_HZ)):
        dies.append(Die(len(dies), label, [frequency] * model.CODES, generator.random()))
    return dies


def write_dies(dies, folder):
    """Bench input, frequency table and model codes, in the run folder."""
    with open(os.path.join(folder, "dies.txt"), "w") as bench:
        bench.write(f"{len(dies)}\n")
        for die in dies:
            bench.write(f"{die.index} {int(die.beyond)} {die.end_code} "
                        f"{die.codes[0]} {die.codes[1]} {die.phase:.6f}\n")
            bench.write(" ".join(f"{frequency:.3f}" for frequency in die.frequencies) + "\n")
    with open(os.path.join(folder, "frequencies.csv"), "w") as table:
        table.write("die,label," + ",".join(f"code{code}" for code in range(model.CODES)) + "\n")
        for die in dies:
            table.write(f"{die.index},{die.label},"
                        + ",".join(f"{frequency:.1f}" for frequency in die.frequencies) + "\n")
    with open(os.path.join(folder, "model_codes.csv"), "w") as table:
        table.write("die,label,code_phase_0,code_phase_1,beyond,end_code\n")
        for die in dies:
            table.write(f"{die.index},{die.label},{die.codes[0]},{die.codes[1]},"
                        f"{int(die.beyond)},{die.end_code}\n")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def simulate(folder):
    """Compile and run the bench; return its printed lines."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    # Bench first, so that its time scale reaches the RTL
    sources = [os.path.join(ROOT, BENCH)] + [os.path.join(ROOT, "rtl", name) for name in RTL]
    image = os.path.join(folder, "search_bench.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image, *sources],
                              capture_output=True, text=True)
    with open(os.path.join(folder, "compile.log"), "w") as log:
        log.write(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:400]}")

    ran = subprocess.run(["vvp", "-n", image, "+dies=dies.txt"], cwd=folder,
                         capture_output=True, text=True)
    with open(os.path.join(folder, "bench.log"), "w") as log:
        log.write(ran.stdout + ran.stderr)
    if ran.returncode:
        raise BenchError(f"vvp exited with status {ran.returncode}")
    return ran.stdout.splitlines()


def check_die(die, code):
    """Problems of one die's code against the model, empty where it passes."""
    if code >= model.CODES:
        return ["no code: the search did not finish or its code was unknown"]
    problems = []
    if code not in die.codes:
        problems.append(f"code {code} is not the model's {die.codes[0]} or {die.codes[1]}")
    if die.beyond:
        if code != die.end_code:
            problems.append(f"code {code} is not the end code {die.end_code}")
    elif abs(die.frequencies[code] / model.TARGET_HZ - 1) > TOLERANCE:
        problems.append(f"{die.frequencies[code] / 1e6:.4f} MHz is outside 1 % of 4.000 MHz")
    return problems


def judge(dies, lines):
    """Failures, unknown outputs and search times from the bench's lines."""
    results, figures, notes = {}, {}, []
    for line in lines:
        line = line.strip()
        if not line:
            continue
        result = RESULT.match(line)
        figure = FIGURE.match(line)
        if result:
            index = int(result.group(1))
            if index in results:
                raise BenchError(f"die {index} reported twice")
            results[index] = result
        elif figure:
            figures[figure.group(1)] = float(figure.group(2))
        elif line.startswith("failure:"):
            notes.append(line)
        elif line.startswith(("note:", "bench:")):
            continue
        else:
            raise BenchError(f"unparsed bench line: {line}")

    if figures.get("end") != 1:
        raise BenchError("the bench did not reach its end")
    for name in ("bench_failures", "unknown_outputs", "unknown_before_reset", *TIMING):
        if name not in figures:
            raise BenchError(f"the bench printed no {name}")
    if figures["unknown_before_reset"] == 0:
        raise BenchError("no output was X before reset, so the reset test did not start from X")
    missing = [die.index for die in dies if die.index not in results]
    if missing:
        raise BenchError(f"no result for dies {missing}")

    # Bench's verdict, and the model's check of each code again here
    failed = set()
    periods = []
    for die in dies:
        result = results[die.index]
        code = int(result.group(2))
        if (int(result.group(3)), int(result.group(4))) != die.codes:
            raise BenchError(f"die {die.index}: the bench read other model codes")
        problems = check_die(die, code)
        for problem in problems:
            notes.append(f"failure: die {die.index} ({die.label}): {problem}")
        if problems or result.group(8) == "fail":
            failed.add(die.index)
        periods.append(float(result.group(7)))
    failures = len(failed) + (int(figures["bench_failures"]) - sum(
        1 for die in dies if results[die.index].group(8) == "fail"))
    timing = {name: figures[name] for name in TIMING}
    return failures, int(figures["unknown_outputs"]), periods, timing, notes


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)
    try:
        dies = make_dies()
        write_dies(dies, folder)
        lines = simulate(folder)
        failures, unknown, periods, timing, notes = judge(dies, lines)
    except (BenchError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    beyond = sum(die.beyond for die in dies)
    print(f"dies = {len(dies)}")
    print(f"dies_in_range = {len(dies) - beyond}")
    print(f"dies_beyond = {beyond}")
    print(f"search_periods_min = {min(periods):.2f}")
    print(f"search_periods_max = {max(periods):.2f}")
    for name, value in timing.items():
        print(f"{name} = {value:.3f}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
