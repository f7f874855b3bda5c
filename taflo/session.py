# ----------------------------------------------------------------------------
# session.py  Transient run held at its prompt between spans
# ----------------------------------------------------------------------------
"""One ngspice transient run driven span by span from Python.

A loop bench that only needs a settled loop runs until the loop has
settled, rather than for a fixed time that must cover the slowest corner.
The run stops at a time, writes its table so far, and the bench decides
whether to run on, to alter a source (a code step) or to end.

The deck holds the circuit and its options and no .control section.
"""

import os
import subprocess

from taflo import corner

MARK = "@@taflo-session@@"


class Session:
    """ngspice in interactive mode on one deck, in one folder."""

    def __init__(self, deck, folder):
        self.folder = folder
        self.log = open(os.path.join(folder, "run.log"), "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-i", deck], cwd=folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0
        self.command("set wr_singlescale", "set wr_vecnames", "option numdgt=10")

    def command(self, *lines):
        """Send lines and wait until ngspice has done them; return its output."""
        self.count += 1
        mark = f"{MARK}{self.count}"
        try:
            self.process.stdin.write("\n".join(lines + (f"echo {mark}",)) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise corner.BenchError(f"{self.folder}: ngspice ended early") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            output.append(line)
        else:
            raise corner.BenchError(f"{self.folder}: ngspice ended early")
        self.log.flush()

        # Errors void the run, as in batch mode
        errors = [line for line in output if line.split("->")[-1].lstrip().lower().startswith("error")]
        if errors:
            raise corner.BenchError(f"{self.folder}: ngspice failed: {errors[0].strip()}")
        return output

    def start(self, step, stop, largest, until):
        """Start the transient to stop, held at the first time point after until."""
        self.command(f"stop when time > {until}", f"tran {step} {stop} 0 {largest}")

    def run_to(self, until):
        """Run on to the first time point after until."""
        self.command("delete all", f"stop when time > {until}", "resume")

    def alter(self, source, value):
        """Set a DC source to a value from the next time point on."""
        self.command(f"alter {source} dc={value}")

    def write(self, name, vectors):
        """Write the table so far to a file in the folder; return its path."""
        self.command(f"wrdata {name} {' '.join(vectors)}")
        return os.path.join(self.folder, name)

    def close(self):
        """End ngspice and keep its log."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            self.log.write(line)
        self.process.wait()
        self.log.close()
