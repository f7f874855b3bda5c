# ----------------------------------------------------------------------------
# corner_span.py  Corner span of the trim and crossed-corner runs
# ----------------------------------------------------------------------------
"""Run the corner span, its mismatch and the crossings, and print their tables.

    python3 tools/corner_span.py span [--document doc/corners.rst]
    python3 tools/corner_span.py crossings [--document doc/corners.rst]

Every simulation is one `signoff sim` of runs/corners.toml at one corner,
on the schematic, with its own folder under build/corners. At most two
run at once, each with one ngspice thread. The tables are printed in
reStructuredText. With --document they also replace the generated blocks
of that file, between its lines '.. generated NAME begin' and
'.. generated NAME end'.

The needed code is solved as taflo.reach does it, from core_values at
codes 0 and 63. Each part of it is the change of that code when one group
of values goes from its ideal to its simulated value, in this order:
passives, poly width, switches, mirror ratio, op-amp offset, converter
charge. The ideal core has tt strings without their switches, M = 2, no
offset and the drawn MIM capacitance.
"""

import argparse
import concurrent.futures
import hashlib
import math
import os
import re
import statistics
import subprocess
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from taflo import reach, trimmed  # noqa: E402

CONFIG = "runs/corners.toml"
VALUES = "core_values"
OUT = "build/corners"
SOURCES = ["cells", "benches", "taflo"]
JOBS = 2
CODES = list(range(trimmed.TRIM_CODES))
NOMINAL_CODE = 22
LAST = trimmed.TRIM_CODES - 1
LOWEST, HIGHEST = 0.5, 62.5     # codes kept free at each end
STEP_LIMIT_PCT = 1.0            # largest step over the range centre
WIDTH = 76                      # text width of the printed paragraphs
IDEAL_RATIO = 2.0
TYPICAL = "tt"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
PASSIVES = ["low", "high"]
COMBINATIONS = [f"{process}_{passive}" for process in PROCESSES for passive in PASSIVES]
END_CORNERS = {"ss_cold": "ss_low", "ff_hot": "ff_high"}
END_SAMPLES = 5
SEEDS = 10
CROSSINGS = ["ss_cold", "ss_cold_high", "ff_hot_1v62_low", "ff_hot_1v62_high"] + COMBINATIONS
BLOCKS = [
    ("reference", ["reference"]),
    ("core", ["core_tc", "core_values"]),
    ("amplifier", ["amplifier"]),
    ("oscillator", ["oscillator"]),
    ("divider", ["divider"]),
    ("converter", ["converter"]),
]
SHOWN = {"core_values": ["f_equation_mhz", "m_ratio", "offset_mv"], "converter": ["charge_error_pct"]}
EQUATION_KEYS = ["r_h_mohm", "r_g_mohm", "m_ratio", "c_pf", "i_r_na", "offset_mv"]
PARTS = ["passives", "width", "switches", "mirror", "offset", "charge"]
PART_TITLES = {
    "passives": "Sheet and MIM",
    "width": "Poly width",
    "switches": "Switches",
    "mirror": "Mirror ratio",
    "offset": "Op-amp offset",
    "charge": "Converter charge",
}
SEED_FIGURES = [
    ("Mirror ratio", "m_static_ratio", "m_ratio", "%"),
    ("Op-amp offset", "offset_static_mv", "offset_mv", "mV"),
    ("Frequency by the equation", "f_static_mhz", "f_equation_mhz", "%"),
]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
VERDICT = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<value>\S+)(?: (?P<unit>[^ (]+))?"
                     r" \((?P<limit>[^)]*)\) at (?P<where>.+)$")
RUNS_IN = re.compile(r"runs in (\S+)\s*$", re.MULTILINE)
INCLUDE_CAP = re.compile(r"^\.include\s+(\S*parameters_cap_\w+\.spice)\s*$", re.MULTILINE | re.IGNORECASE)
MIM_PARAMETER = r"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}"
MIM_CELL = re.compile(r"^XC\s+A\s+B\s+sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)",
                      re.MULTILINE | re.IGNORECASE)


class SpanError(RuntimeError):
    """A simulation failed or left less than the tables need."""


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

class Run:
    """One signoff sim of one bench at one corner, and what it left."""

    def __init__(self, bench, corner, options, label):
        self.bench = bench
        self.corner = corner
        self.folder = os.path.join(OUT, label)
        self.command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic",
                        "-j", "1", "--out", self.folder, *options]
        self.status = None
        self.output = ""

    def text(self, corner=None):
        """The command as the tables name it, without its output folder."""
        words = ["signoff", "sim", CONFIG, self.bench, "--corner", corner or self.corner, "--schematic"]
        return " ".join(words + self.command[len(words) + 4:])

    def start(self):
        result = subprocess.run(self.command, cwd=ROOT, capture_output=True, text=True)
        self.status = result.returncode
        self.output = result.stdout + result.stderr
        with open(os.path.join(ROOT, self.folder + ".log"), "w") as log:
            log.write(" ".join(self.command) + "\n" + self.output)
        return self

    def runs(self):
        """Figures of every run folder, keyed by code, sample or None."""
        match = RUNS_IN.search(self.output)
        if not match:
            raise SpanError(f"{self.text()}: no run folder named in its output")
        base = os.path.join(ROOT, match.group(1), self.bench)
        pattern = re.compile(rf"^{re.escape(self.corner)}(?:_code_(?P<code>[-+0-9.eE]+))?"
                             rf"(?:_sample_(?P<sample>\d+))?$")
        found = {}
        for entry in sorted(os.listdir(base)):
            name = pattern.match(entry)
            if not name:
                raise SpanError(f"{self.text()}: unexpected run folder {entry}")
            key = None
            if name.group("code") is not None:
                key = round(float(name.group("code")))
            elif name.group("sample") is not None:
                key = int(name.group("sample"))
            log = "run.log" if os.path.exists(os.path.join(base, entry, "run.log")) else "command.log"
            found[key] = read_figures(os.path.join(base, entry, log))
            found[key]["_deck"] = os.path.join(base, entry, "run.sp")
        return found

    def verdicts(self):
        """Signoff's line for each row that the run judged."""
        found = {}
        for line in self.output.splitlines():
            match = VERDICT.match(line.strip())
            if match:
                found[match.group("row")] = match.groupdict()
        return found

    def error(self):
        """First line of the output that says what went wrong."""
        for line in self.output.splitlines():
            if re.search(r"error|fail|cannot|not found", line, re.IGNORECASE):
                return line.strip()
        return f"exit status {self.status}"


def read_figures(path):
    figures = {}
    try:
        with open(path) as log:
            for line in log:
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    except OSError as error:
        raise SpanError(f"cannot read {path}: {error}") from None
    return figures


def sources():
    """Digest of the cells, benches and command benches that the runs read."""
    digest = hashlib.sha256()
    for folder in SOURCES:
        for name in sorted(os.listdir(os.path.join(ROOT, folder))):
            path = os.path.join(ROOT, folder, name)
            if os.path.isfile(path):
                digest.update(name.encode())
                with open(path, "rb") as source:
                    digest.update(source.read())
    return digest.hexdigest()


def run_all(runs):
    """Run the simulations, at most JOBS at once, and return them in order.

    Refuse the results if a cell or bench changed while they ran, since the
    tables would then mix two circuits.
    """
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    before = sources()
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        finished = list(pool.map(Run.start, runs))
    if sources() != before:
        raise SpanError(f"{', '.join(SOURCES)} changed while the runs ran; run again")
    return finished


def need(run, figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SpanError(f"{run.text()}: printed no {', '.join(missing)}")


# ----------------------------------------------------------------------------
# Drawn MIM capacitance
# ----------------------------------------------------------------------------

def drawn_capacitance(deck):
    """C of the core's MIM unit in pF from the kit parameters that a run used."""
    with open(os.path.join(ROOT, "cells", "core.spice")) as cell:
        match = MIM_CELL.search(cell.read())
    if not match:
        raise SpanError("cells/core.spice: no MIM capacitor XC between A and B")
    width, length = float(match.group(1)), float(match.group(2))

    with open(deck) as source:
        include = INCLUDE_CAP.search(source.read())
    if not include:
        raise SpanError(f"{deck}: no MIM parameter file included")
    with open(include.group(1)) as kit:
        text = kit.read()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(MIM_PARAMETER.format(name=name), text, re.MULTILINE)
        if not found:
            raise SpanError(f"{include.group(1)}: no {name}")
        values[name] = float(found.group(1)) + float(found.group(2))
    grow = values["sw_cap_mim_dw"] * 1e6
    return values["sw_cap_mim_ca"] * (width + grow) * (length + grow) * 1e12


# ----------------------------------------------------------------------------
# Corner span
# ----------------------------------------------------------------------------

def equation_values(figures):
    return {name: figures[name] for name in EQUATION_KEYS}


def poly(values, figures):
    """Strings without the drop on their conducting bypass switches."""
    values = dict(values)
    values["r_h_mohm"] = figures["r_h_mohm"] * (1 - figures["switch_h_pct"] / 100)
    values["r_g_mohm"] = figures["r_g_mohm"] * (1 - figures["switch_g_pct"] / 100)
    return values


def breakdown(typical, passive, combination, drawn_typical, drawn_here):
    """Ideal code, the parts of the needed code in codes, and the needed code."""
    def stage(ends):
        return reach.needed_code(ends[0], ends[LAST])

    # Ideal core at tt
    ends = {code: poly({"m_ratio": IDEAL_RATIO, "c_pf": drawn_typical, "offset_mv": 0.0,
                        "i_r_na": combination[code]["i_r_na"]}, typical[code])
            for code in (0, LAST)}
    codes = [stage(ends)]

    # One group of values at a time, in the order of PARTS
    changes = [
        lambda code: {**poly(ends[code], passive[code]), "c_pf": drawn_here},
        lambda code: poly(ends[code], combination[code]),
        lambda code: {**ends[code], "r_h_mohm": combination[code]["r_h_mohm"],
                      "r_g_mohm": combination[code]["r_g_mohm"]},
        lambda code: {**ends[code], "m_ratio": combination[code]["m_ratio"]},
        lambda code: {**ends[code], "offset_mv": combination[code]["offset_mv"]},
        lambda code: {**ends[code], "c_pf": combination[code]["c_pf"]},
    ]
    for change in changes:
        ends = {code: change(code) for code in ends}
        codes.append(stage(ends))
    parts = {name: codes[index + 1] - codes[index] for index, name in enumerate(PARTS)}
    return codes[0], parts, codes[-1]


def period_steps(figures, static=False):
    """Largest and smallest step of the period over the range centre, in %, and one code.

    The period is the equation's, with the mean mirror ratio and offset, or
    with those of one rotation state and one chopper phase.
    """
    def period(values):
        if static:
            values = {**equation_values(values), "m_ratio": values["m_static_ratio"],
                      "offset_mv": values["offset_static_mv"]}
            return 1e6 / trimmed.equation(values)
        return 1 / values["f_equation_mhz"]

    periods = {code: period(figures[code]) for code in CODES}
    centre = (periods[0] + periods[LAST]) / 2
    steps = {code: (periods[code + 1] - periods[code]) / centre * 100 for code in CODES if code + 1 in periods}
    largest = max(steps, key=steps.get)
    over = sum(step >= STEP_LIMIT_PCT for step in steps.values())
    return steps[largest], largest, min(steps.values()), (periods[LAST] - periods[0]) / LAST / centre * 100, over


def span(document):
    corners = [TYPICAL] + COMBINATIONS
    sweep = ",".join(str(code) for code in CODES)
    code_runs = [Run(VALUES, corner, ["--at", f"code={sweep}"], f"span/{corner}") for corner in corners]
    reach_runs = [Run("reach", corner, ["--samples", str(END_SAMPLES)], f"span/{corner}_reach")
                  for corner in END_CORNERS]
    seed_run = Run(VALUES, TYPICAL, ["--samples", str(SEEDS)], f"span/{TYPICAL}_seeds")
    finished = run_all(code_runs + reach_runs + [seed_run])

    # Core values at every code
    figures = {}
    for run in finished[:len(code_runs)]:
        if run.status:
            raise SpanError(f"{run.text()}: {run.error()}")
        found = run.runs()
        missing = [code for code in CODES if code not in found]
        if missing:
            raise SpanError(f"{run.text()}: no run at codes {missing}")
        for code in CODES:
            need(run, found[code], EQUATION_KEYS + ["switch_h_pct", "switch_g_pct", "f_equation_mhz",
                                                    "m_static_ratio", "offset_static_mv"])
        figures[run.corner] = found
    drawn = {corner: drawn_capacitance(figures[corner][0]["_deck"]) for corner in corners}

    # Breakdown of each combination
    rows, summary = [], {}
    for corner in corners:
        combination = figures[corner]
        passive = corner.partition("_")[2]
        passive_typical = figures[f"{TYPICAL}_{passive}"] if passive else figures[TYPICAL]
        ideal, parts, needed = breakdown(figures[TYPICAL], passive_typical, combination,
                                         drawn[TYPICAL], drawn[corner])
        check = reach.needed_code(equation_values(combination[0]), equation_values(combination[LAST]))
        if abs(check - needed) > 1e-6:
            raise SpanError(f"{corner}: parts sum to {needed:.4f}, reach gives {check:.4f}")
        summary[corner] = (ideal, parts, needed)
        rows.append([corner, f"{needed:.2f}"] + [f"{parts[name]:+.2f}" for name in PARTS])

    spread = []
    for name in PARTS:
        values = [summary[corner][1][name] for corner in COMBINATIONS]
        spread.append(f"{max(values) - min(values):.2f}")
    rows.append(["spread of the ten", ""] + spread)

    needed = {corner: summary[corner][2] for corner in COMBINATIONS}
    low_corner = min(needed, key=needed.get)
    high_corner = max(needed, key=needed.get)
    code_size = {corner: period_steps(figures[corner])[3] for corner in corners}

    # Range and steps of each combination
    range_rows = []
    worst = (-math.inf, None, None)
    worst_static = (-math.inf, None, None)
    for corner in corners:
        largest, at, smallest, size, over = period_steps(figures[corner])
        largest_static, at_static, smallest_static, _, _ = period_steps(figures[corner], static=True)
        if largest > worst[0]:
            worst = (largest, corner, at)
        if largest_static > worst_static[0]:
            worst_static = (largest_static, corner, at_static)
        range_rows.append([
            corner,
            f"{figures[corner][0]['f_equation_mhz']:.4f}",
            f"{figures[corner][LAST]['f_equation_mhz']:.4f}",
            f"{size:.3f}",
            f"{largest:.3f} ({at} to {at + 1})",
            f"{smallest:.3f}",
            f"{over}",
            f"{largest_static:.3f} ({at_static} to {at_static + 1})",
            f"{smallest_static:.3f}",
            f"{drawn[corner]:.4f}",
            f"{figures[corner][NOMINAL_CODE]['c_pf']:.4f}",
        ])

    # Mismatch at the end corners
    end_rows = []
    end_codes = {}
    for run in finished[len(code_runs):len(code_runs) + len(reach_runs)]:
        found = run.runs()
        samples = sorted(key for key in found if key is not None)
        if samples != list(range(1, END_SAMPLES + 1)):
            raise SpanError(f"{run.text()}: samples {samples}, not 1 to {END_SAMPLES}")
        for sample in samples:
            need(run, found[sample], ["code_needed"])
        codes = [found[sample]["code_needed"] for sample in samples]
        end_codes[run.corner] = codes
        verdict = run.verdicts().get("trim_reach")
        if verdict is None:
            raise SpanError(f"{run.text()}: no verdict on trim_reach: {run.error()}")
        nominal = summary[END_CORNERS[run.corner]][2]
        margin = min(codes) - LOWEST if nominal < LAST / 2 else HIGHEST - max(codes)
        end_rows.append([run.corner, f"{nominal:.2f}"] + [f"{code:.2f}" for code in codes]
                        + [f"{statistics.stdev(codes):.2f}", f"{margin:+.2f}", verdict["status"]])

    # Ten seeds at tt
    found = finished[-1].runs()
    samples = sorted(key for key in found if key is not None)
    if samples != list(range(1, SEEDS + 1)):
        raise SpanError(f"{finished[-1].text()}: samples {samples}, not 1 to {SEEDS}")
    seed_rows = []
    sigmas = {}
    for title, before, after, unit in SEED_FIGURES:
        cells = [title]
        for name in (before, after):
            values = [found[sample][name] for sample in samples if name in found[sample]]
            if len(values) != SEEDS:
                raise SpanError(f"{finished[-1].text()}: {name} in {len(values)} of {SEEDS} samples")
            sigmas[name] = statistics.stdev(values)
            if unit == "%":
                sigmas[name] *= 100 / statistics.mean(values)
            cells.append(f"{sigmas[name]:.3f} {unit} ({name})")
        seed_rows.append(cells)
    sigma_codes = sigmas["f_equation_mhz"] / code_size[TYPICAL]
    seed_rows.append(["Frequency sigma in codes at tt", "",
                      f"{sigma_codes:.2f} (three sigma {3 * sigma_codes:.2f})"])

    # Text
    out = []
    sweep_text = code_runs[0].text("CORNER").replace(sweep, "0,1,...,63")
    out.append("The table below gives, for each combination, the code needed for 4.000 MHz by the "
               "design equation and its parts in codes. It comes from the schematic, from "
               f"``{sweep_text}`` for CORNER = tt and each combination, through codes 0 and 63 as "
               "``taflo.reach`` solves them. "
               f"The ideal core (tt strings without their switches, M = 2, no offset, the drawn "
               f"{drawn[TYPICAL]:.4f} pF) needs code {summary[TYPICAL][0]:.2f}, and the parts of each "
               "row add to it to give the needed code. The last row gives the spread of each part over "
               "the ten combinations.")
    out.append("")
    out += list_table(["Combination", "Needed code"] + [PART_TITLES[name] for name in PARTS], rows)
    out.append("")
    span_codes = needed[high_corner] - needed[low_corner]
    out.append(f"The ten combinations need codes {needed[low_corner]:.2f} ({low_corner}) to "
               f"{needed[high_corner]:.2f} ({high_corner}), a span of {span_codes:.2f} codes. "
               f"The margin to code {LOWEST} is {needed[low_corner] - LOWEST:+.2f} codes and the "
               f"margin to code {HIGHEST} is {HIGHEST - needed[high_corner]:+.2f} codes. "
               f"One code is {code_size[TYPICAL]:.3f} % of the period at the range centre at tt "
               f"({min(code_size.values()):.3f} to {max(code_size.values()):.3f} % over the "
               "eleven corners).")
    out.append("")
    out.append("The table below gives the trim range of each corner from the same runs: the frequency "
               "by the equation at codes 0 and 63, one code as a share of the period at the range centre "
               "(the middle of the periods at codes 0 and 63), the largest and the smallest step of "
               "the period between neighbouring codes over that centre, the number of steps "
               f"of {STEP_LIMIT_PCT:g} % or more, the largest and the smallest step with the "
               "mirror ratio and offset of one rotation state and one chopper phase (static), "
               "the drawn MIM capacitance from "
               "the kit's parameters at that corner and the equation's C at the nominal code 22.")
    out.append("")
    out += list_table(["Corner", "f at code 0 (MHz)", "f at code 63 (MHz)", "One code (%)",
                       "Largest step (%)", "Smallest step (%)", f"Steps of {STEP_LIMIT_PCT:g} % or more",
                       "Largest step, static (%)",
                       "Smallest step, static (%)", "Drawn C (pF)", "Equation's C (pF)"],
                      range_rows)
    out.append("")
    verdict = "under" if worst[0] < STEP_LIMIT_PCT else "not under"
    verdict_static = "under" if worst_static[0] < STEP_LIMIT_PCT else "not under"
    out.append(f"The largest step is {worst[0]:.3f} % of the range centre, at {worst[1]} from code "
               f"{worst[2]} to {worst[2] + 1}, {verdict} the {STEP_LIMIT_PCT:g} % limit. With the ratio "
               "and offset of one rotation state and one chopper phase in place of the means, the "
               f"largest step is {worst_static[0]:.3f} %, at {worst_static[1]} from code {worst_static[2]} "
               f"to {worst_static[2] + 1}, {verdict_static} the limit.")
    span_text = text_of(out)

    out = []
    out.append("The table below gives the code needed for 4.000 MHz at the two locked end corners under "
               f"mismatch, {END_SAMPLES} fixed seeds each, from the schematic, by "
               f"``{reach_runs[0].text('CORNER')}`` (bench ``reach``, the design "
               "equation from ``core_values`` at codes 0 and 63 at 1.8 V and 27 °C). The nominal code "
               "is that of the same transistor and passive corner without mismatch from the table of "
               f"section 3. The margin is that of the worst seed to code {LOWEST} at the low end and to "
               f"code {HIGHEST} at the high end. The last column is signoff's verdict on the row "
               "``trim_reach``.")
    out.append("")
    out += list_table(["Corner", "Nominal"] + [f"Seed {sample}" for sample in range(1, END_SAMPLES + 1)]
                      + ["Sigma", "Margin", "trim_reach"], end_rows)
    out.append("")
    out.append("The table below gives the spread of ten fixed seeds of ``core_values`` at tt at code 22, "
               f"from the schematic, by ``{seed_run.text()}``. The figure before the cancellation is "
               "that of one rotation state and one chopper phase. The figure after it is the mean "
               "over the three rotation states and the two phases, as the loop sees it. Each is a sample "
               "standard deviation, as a share of the mean where it is given in %.")
    out.append("")
    out += list_table(["Figure", "Sigma before", "Sigma after"], seed_rows)
    out.append("")
    low_end = needed[low_corner] - 3 * sigma_codes - LOWEST
    high_end = HIGHEST - needed[high_corner] - 3 * sigma_codes
    out.append(f"With three sigma of {3 * sigma_codes:.2f} codes from the ten seeds at tt, the margin is "
               f"{low_end:+.2f} codes at the low end ({low_corner}) and {high_end:+.2f} codes at the high "
               f"end ({high_corner}). The span plus six sigma needs {span_codes + 6 * sigma_codes:.2f} "
               f"of the {HIGHEST - LOWEST:g} codes between {LOWEST} and {HIGHEST}.")
    mismatch_text = text_of(out)

    print(span_text)
    print()
    print(mismatch_text)
    if document:
        replace(document, {"span": span_text, "mismatch": mismatch_text})
    return 0


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def expected_rows():
    """Rows of the configuration by bench, with their limits."""
    rows = {}
    paths = [CONFIG]
    while paths:
        with open(os.path.join(ROOT, paths.pop()), "rb") as source:
            settings = tomllib.load(source)
        include = settings.get("include", [])
        paths += [include] if isinstance(include, str) else include
        for row in settings.get("spec", []):
            rows.setdefault(row["figure"].partition(".")[0], []).append(row)
    return rows


def crossings(document):
    rows_by_bench = expected_rows()
    runs = [Run(bench, corner, [], f"crossings/{corner}_{bench}")
            for _, benches in BLOCKS for bench in benches for corner in CROSSINGS]
    finished = {(run.bench, run.corner): run for run in run_all(runs)}

    out = []
    failures = []
    for block, benches in BLOCKS:
        lines = []
        for bench in benches:
            rows = rows_by_bench.get(bench, [])
            for corner in CROSSINGS:
                run = finished[(bench, corner)]
                verdicts = run.verdicts()
                for row in rows:
                    verdict = verdicts.get(row["name"])
                    if verdict is None:
                        cells = [corner, bench, row["name"], "none", "", f"did not run: {run.error()}"]
                        failures.append((block, corner, row["name"], "none"))
                    else:
                        unit = f" {verdict['unit']}" if verdict["unit"] else ""
                        cells = [corner, bench, row["name"], f"{float(verdict['value']):.4g}{unit}",
                                 verdict["limit"], verdict["status"]]
                        if not verdict["status"].startswith("met"):
                            failures.append((block, corner, row["name"], cells[3]))
                    lines.append(cells)
                if bench not in SHOWN:
                    continue

                # Figures with no row: show that the bench ran and what it printed
                try:
                    if run.status and not verdicts:
                        raise SpanError(run.error())
                    figures = run.runs()[None]
                    need(run, figures, SHOWN[bench])
                    shown = ", ".join(f"{name} {figures[name]:.4g}" for name in SHOWN[bench])
                    lines.append([corner, bench, "no row", shown, "", "ran"])
                except (SpanError, OSError, KeyError) as error:
                    lines.append([corner, bench, "no row", "none", "", f"did not run: {error}"])
                    failures.append((block, corner, bench, "none"))
        commands = " and ".join(f"``{finished[(bench, CROSSINGS[0])].text('CORNER')}``" for bench in benches)
        out.append(f"The {block} ran {' and '.join('``' + bench + '``' for bench in benches)} at each "
                   f"crossing, on the schematic, by {commands}. The table below gives each row's figure, "
                   "its limit and signoff's verdict, and figures that no row holds where they are shown.")
        out.append("")
        out += list_table(["Corner", "Bench", "Row", "Figure", "Limit", "Verdict"], lines)
        out.append("")

    if failures:
        out.append("The crossings below missed a row or did not run.")
        out.append("")
        out += list_table(["Block", "Corner", "Row or bench", "Figure"], [list(item) for item in failures])
    else:
        out.append("Every row was met at every crossing, and every bench ran.")
    text = text_of(out).rstrip()

    print(text)
    if document:
        replace(document, {"crossings": text})
    return 0


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def text_of(lines):
    """Join output lines, wrapping the paragraphs and leaving the tables."""
    wrapped = []
    for line in lines:
        if line.startswith((" ", "..")) or len(line) <= WIDTH:
            wrapped.append(line)
        else:
            wrapped += textwrap.wrap(line, WIDTH, break_long_words=False, break_on_hyphens=False)
    return "\n".join(wrapped)


def list_table(headers, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headers] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) or " "))
    return lines


def replace(path, blocks):
    """Put each block between its generated markers in a document."""
    with open(path) as source:
        text = source.read()
    for name, block in blocks.items():
        pattern = re.compile(rf"(^\.\. generated {name} begin\n)(.*?)(^\.\. generated {name} end$)",
                             re.MULTILINE | re.DOTALL)
        if not pattern.search(text):
            raise SpanError(f"{path}: no generated block {name}")
        text = pattern.sub(lambda match: match.group(1) + "\n" + block + "\n\n" + match.group(3), text)
    with open(path, "w") as target:
        target.write(text)


def main(argv):
    parser = argparse.ArgumentParser(description="Corner span of the trim and crossed-corner runs")
    parser.add_argument("job", choices=["span", "crossings"])
    parser.add_argument("--document", help="document whose generated blocks to replace")
    arguments = parser.parse_args(argv[1:])
    try:
        return {"span": span, "crossings": crossings}[arguments.job](arguments.document)
    except (SpanError, OSError, KeyError, ValueError, trimmed.BenchError) as error:
        print(f"corner_span: {error!r}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
