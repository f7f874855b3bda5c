# ----------------------------------------------------------------------------
# corner.py  Block runs of a command bench at one corner
# ----------------------------------------------------------------------------
"""Decks of a command bench on the corner's models and cells.

A command bench of signoff reads the corner from SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP and works in SIGNOFF_DIR.
Under a mismatch sample the header and netlist are that die's, so every
run made here sees the same die.
"""

import fcntl
import hashlib
import json
import os
import re
import subprocess

from taflo import session

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


class BenchError(RuntimeError):
    """A simulation failed or printed less than it should."""


def without_control(text):
    """Deck text with its .control section left out."""
    lines, inside = [], False
    for line in text.splitlines():
        word = line.strip().lower()
        inside = (inside or word == ".control") and word != ".endc"
        if not inside and word != ".endc":
            lines.append(line)
    return "\n".join(lines) + "\n"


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

    def run_folder(self, bench, folder=None):
        """A folder for the next run of a bench, made if needed."""
        if folder is None:
            self.runs += 1
            folder = os.path.join(self.folder, f"run{self.runs:02d}_{bench.split('.')[0]}")
        os.makedirs(folder, exist_ok=True)
        return folder

    def run(self, bench, vdd, temp, params, folder=None):
        """Run a bench in a folder of its own; return the folder and its printed figures."""
        folder = self.run_folder(bench, folder)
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

    def held(self, bench, vdd, temp, params, drive, folder=None):
        """Run a bench held at its prompt and driven by drive(session); return the folder.

        The deck's .control section is left out: drive saves the vectors,
        starts the transient and runs it span by span (taflo.session).
        """
        folder = self.run_folder(bench, folder)
        path = os.path.join(folder, "run.sp")
        with open(path, "w") as deck:
            deck.write(without_control(self.deck(bench, vdd, temp, params)))
        run = session.Session(path, folder)
        try:
            drive(run)
        finally:
            run.close()
        return folder

    def key(self, bench, vdd, temp, params):
        """Name of a run by its deck, with the cells' text in place of their path.

        Comments are left out, so only runs of the same die, deck, supply,
        temperature and parameters share a name.
        """
        deck = self.deck(bench, vdd, temp, params)
        with open(self.netlist) as cells:
            text = "\n".join(line for line in cells.read().splitlines() if not line.startswith("*"))
        cells_hash = hashlib.sha256(text.encode()).hexdigest()
        lines = [cells_hash if line == f".include {self.netlist}" else line
                 for line in deck.splitlines()
                 if not line.startswith("*")]
        return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:16]

    def shared_folder(self):
        """Folder of the shared runs, beside the bench folders."""
        return os.path.join(os.path.dirname(os.path.dirname(self.folder)), "shared")

    def shared(self, bench, vdd, temp, params, compute, wait=True):
        """Figures of a run that other points and benches may share.

        The first point to need the run makes it, by compute(folder), in a
        folder shared by every bench of the sign-off, and the others wait on
        its lock and read its figures. The model bench and the trimmed
        points of a corner fit the same block runs, so they share them. A
        failed run leaves no result, and the next point to ask runs it
        again. Without wait, a run that another point is making gives None
        at once.
        """
        key = self.key(bench, vdd, temp, params)
        folder = os.path.join(self.shared_folder(), key)
        os.makedirs(folder, exist_ok=True)

        # One run, the rest wait
        result = os.path.join(folder, "figures.json")
        with open(os.path.join(folder, "lock"), "w") as lock:
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
            except BlockingIOError:
                return None
            if not os.path.exists(result):
                figures = {name: float(value) for name, value in compute(folder).items()}
                with open(result + ".part", "w") as out:
                    json.dump(figures, out, indent=1, sort_keys=True)
                os.replace(result + ".part", result)
            with open(result) as found:
                return json.load(found)

    def shared_runs(self, requests):
        """Figures of block runs that other points of the corner may share.

        requests holds (bench, vdd, temp, params) of each run. Each point
        first makes the runs that no other point is making, so the points
        of a corner share the work, and then waits for the rest.
        """
        def made(request, wait):
            bench, vdd, temp, params = request
            return self.shared(bench, vdd, temp, params,
                               lambda folder: self.run(bench, vdd, temp, params, folder)[1], wait)

        results = [None] * len(requests)
        while None in results:
            left = [index for index, figures in enumerate(results) if figures is None]
            for index in left:
                results[index] = made(requests[index], wait=False)
            if all(results[index] is None for index in left):
                results[left[0]] = made(requests[left[0]], wait=True)
        return results
