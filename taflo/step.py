# ----------------------------------------------------------------------------
# step.py  Four-code trim step and return, each once settled
# ----------------------------------------------------------------------------
"""Step the code by four once the loop has settled, and return it.

    python3 -m taflo.step

A command bench of signoff. It reads the corner from SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP, the starting code from
SIGNOFF_CODE, and works in SIGNOFF_DIR.

The run starts from EN and is held at its prompt (taflo.session). It steps
the code pins once the loop has settled, returns them once it has settled
at the new code, and ends once it has settled again, so each span is as
long as the loop at that point needs. A fixed plan had to cover the
slowest point at every point: 75 us before the step and 48 us after each
edge.

A span has settled when the running modulation-cycle means of its last
QUIET seconds lie within a share of the band. Before the step the band
is not known yet, so the smallest band of the step rows stands in. After
an edge the band is 1 % of the step, and the span also runs on for the
settling time found so far plus the level window of the measurement.
post.step then reads the whole table, as for any step run.
"""

import os
import sys

import numpy as np

from taflo import measure, post, waveform
from taflo.corner import BenchError, Corner

STEP_CODES = 4
FIRST_LOOK = 45e-6          # first look for a settled loop after EN
LOOK_EVERY = 3e-6           # about one modulation cycle at 4 MHz
QUIET = 9e-6                # span of the means that must lie in the band
SHARE = 0.3                 # of the band, for the quiet means
SMALLEST_BAND = 0.00025     # 1 % of the smallest four-code step, share of frequency
LEVEL_TIME = 6e-6           # the measurement's level window, two modulation cycles
MARGIN = 3e-6               # past the settling time and the level window
LONGEST_LOCK = 100e-6       # past this the run steps anyway
LONGEST_SPAN = 70e-6        # past this an edge's span ends anyway
END = 400e-6                # transient end, never reached
VECTORS = ["v(mark)", post.RING]


def means(table):
    """Running modulation-cycle means of the first ring node, by their middles."""
    edges = post.clock_edges(table, post.RING, post.RING_HYSTERESIS)
    if edges.size < post.MODULATION * 4:
        return np.array([]), np.array([]), np.array([])
    return post.modulation_means(edges)


def quiet(stamps, values, now, band):
    """True when the means of the last QUIET seconds lie within SHARE of the band."""
    recent = values[stamps >= now - QUIET]
    if recent.size < post.PHASES * 2:
        return False
    level = recent.mean()
    return (recent.max() - recent.min()) / 2 <= SHARE * band * level


def edge_done(stamps, ends, values, edge, before, now):
    """True when the span after an edge has settled and held for the level window."""
    after = stamps > edge
    if np.count_nonzero(after) < post.PHASES * 4:
        return False
    level = values[after][-post.PHASES * post.LEVEL:].mean()
    band = post.STEP_BAND * abs(level - before) / level
    if not quiet(stamps, values, now, band):
        return False
    try:
        settle = measure.settle_time(stamps, ends, values, level, band * level, edge)
    except measure.MeasureError:
        return False
    return now - edge >= settle + LEVEL_TIME + MARGIN


def level_before(stamps, values, edge):
    """Mean of the last two modulation cycles before an edge."""
    inside = values[stamps < edge]
    return inside[-post.PHASES * post.LEVEL:].mean()


class StepRun:
    """The step run at one point, held between looks."""

    def __init__(self, corner, code):
        self.corner = corner
        self.code = int(round(code))
        self.session = None
        self.now = FIRST_LOOK
        self.stamps = self.values = None
        self.times = None

    def table(self):
        """The run's table so far."""
        return waveform.read(self.session.write("step.dat", VECTORS), VECTORS)

    def look(self):
        """Means so far, kept with the time of the last point."""
        table = self.table()
        self.now = float(table["time"][-1])
        self.stamps, ends, self.values = means(table)
        return self.stamps, ends, self.values

    def set_code(self, code, mark):
        """Drive the code pins and the marker from the next time point."""
        for bit in range(6):
            self.session.alter(f"vcode{bit}", self.corner.vdd * ((code >> bit) & 1))
        self.session.alter("vmark", self.corner.vdd if mark else 0)

    def run_on(self):
        self.session.run_to(f"{self.now + LOOK_EVERY:.6g}")

    def lock(self):
        """Run until the loop has settled at the starting code; return the step time."""
        while True:
            stamps, _, values = self.look()
            if stamps.size and quiet(stamps, values, self.now, SMALLEST_BAND):
                return self.now
            if self.now > LONGEST_LOCK:
                return self.now
            self.run_on()

    def settle(self, edge, before):
        """Run until the loop has settled after an edge; return the time it did."""
        self.run_on()
        while True:
            stamps, ends, values = self.look()
            if edge_done(stamps, ends, values, edge, before, self.now):
                return self.now
            if self.now - edge > LONGEST_SPAN:
                return self.now
            self.run_on()

    def drive(self, session):
        """Step up, return and end, each once settled."""
        self.session = session
        session.command(f"save {' '.join(VECTORS)}")
        session.start("1n", f"{END:.6g}", "1n", f"{FIRST_LOOK:.6g}")
        up = self.lock()
        before = level_before(self.stamps, self.values, up)
        self.set_code(self.code + STEP_CODES, True)
        down = self.settle(up, before)
        stepped = level_before(self.stamps, self.values, down)
        self.set_code(self.code, False)
        end = self.settle(down, stepped)
        self.times = (up, down, end)

    def run(self):
        """Run in the point's folder; return the step, return and end times."""
        self.corner.held("step.sp", self.corner.vdd, self.corner.temp, {"code": self.code},
                         self.drive, self.corner.folder)
        return self.times


def main():
    try:
        corner = Corner(os.environ)
        code = float(os.environ["SIGNOFF_CODE"])
        up, down, end = StepRun(corner, code).run()
        figures = post.step(corner.folder)
    except KeyError as error:
        print(f"step: signoff environment incomplete: {error}", file=sys.stderr)
        return 1
    except (BenchError, OSError, ValueError, waveform.WaveformError, measure.MeasureError) as error:
        print(f"step: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"step_at_us = {up * 1e6:.4g}")
    print(f"return_at_us = {down * 1e6:.4g}")
    print(f"end_us = {end * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
