import os
import re
import subprocess
import time
from pathlib import Path

from cabix.lut import raw
from cabix.pdk import sky130

# The lines that void a run, as signoff reads them
ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line, ignored|^undefined parameter|"
                   r"unable to open input file|could not find a valid modelname|^too (few|many) parameters for subcircuit|"
                   r"no such vector", re.I)


class SimulationError(RuntimeError):
    pass


class Session:
    """One ngspice process in pipe mode, driven a command at a time; each answer is read before the next command.

    The commands and everything ngspice prints go to the log, so a run can be followed and replayed.
    """

    def __init__(self, deck, folder, log):
        self.folder = Path(folder)
        self.log = open(log, "w")
        self.count = 0
        self.start = time.monotonic()
        (self.folder / ".spiceinit").write_text(sky130.SPICEINIT)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.run("set filetype=binary", what="loading the deck")

    def run(self, *commands, what=None):
        """Send commands and return what ngspice printed; SimulationError names the first error line."""
        self.count += 1
        mark = f"@@cabix {self.count}"
        text = "".join(f"{command}\n" for command in commands) + f"echo {mark}\n"
        self.log.write(f"\n*** {what or commands[0]} (at {time.monotonic() - self.start:.2f} s)\n")
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice ended before {what or commands[0]}; see {self.log.name}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            self.log.flush()
            raise SimulationError(f"ngspice ended during {what or commands[0]}; see {self.log.name}")
        self.log.flush()
        errors = [line.strip() for line in lines if ERROR.search(line)]
        if errors:
            raise SimulationError(f"{what or commands[0]}: {errors[0]}")
        return lines

    def vectors(self, name, *names, what=None):
        """Write vectors of the current plot to NAME.raw and return them by name (the plot's scale comes too)."""
        path = self.folder / f"{name}.raw"
        path.unlink(missing_ok=True)
        self.run(f"write {path.name} {' '.join(names)}", what=what or f"writing {name}.raw")
        plots = raw.read(path)
        if len(plots) != 1:
            raise SimulationError(f"{path} holds {len(plots)} plots, not one")
        return plots[0]

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
