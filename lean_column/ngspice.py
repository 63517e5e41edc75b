"""Running ngspice from the command benches.

Decks include the sign-off header and netlist named by $SIGNOFF_HEADER and $SIGNOFF_NETLIST. A batch
run is one `ngspice -b`. A session keeps one ngspice process open in pipe mode, so a mismatch sample
stays the same across many transients that Python steers one at a time.
"""

import os
import pty
import re
import select
import subprocess
import sys
import time
from pathlib import Path

# One thread a run: signoff's start-up file sets it in its run folders, and the tests have none.
ENVIRONMENT = {**os.environ, "OMP_NUM_THREADS": "1"}
VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]@()#:,-]*)\s*=\s*(\S+)", re.M)
ERRORS = re.compile(
    r"^\s*error\b|\berror:|fatal|failed!|cannot compute|no such vector|is not available|"
    r"singular matrix|timestep too small|could not find|unknown subckt|unknown model|undefined|"
    r"unable to find|not converge|aborted|trouble",
    re.I | re.M,
)


class SimulationError(RuntimeError):
    pass


def signoff_files():
    """Header and netlist that signoff made for this corner and sample."""
    files = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise SimulationError(f"${name} is not set")
        if not Path(value).is_file():
            raise SimulationError(f"${name} names a missing file: {value}")
        files.append(Path(value))
    return files


def work_dir():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise SimulationError("$SIGNOFF_DIR is not set")
    return Path(value)


def defined_cells(path):
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", Path(path).read_text(), re.M | re.I)}


def includes(cells=()):
    """Include lines for the header, the netlist and any of `cells` the netlist lacks.

    A cell that signoff did not list for this bench comes from its schematic in spice/, as the
    project holds it.
    """
    header, netlist = signoff_files()
    lines = [f".include {header}", f".include {netlist}"]
    have = defined_cells(netlist)
    for cell in cells:
        if cell.lower() not in have:
            path = Path(f"spice/{cell}.sp").resolve()
            if not path.is_file():
                raise SimulationError(f"{cell} is neither in $SIGNOFF_NETLIST nor at {path}")
            lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def check(text, where="ngspice"):
    """Raise on any error line that ngspice printed."""
    match = ERRORS.search(text)
    if match:
        start = text.rfind("\n", 0, match.start()) + 1
        end = text.find("\n", match.end())
        line = text[start:end if end >= 0 else None].strip()
        raise SimulationError(f"{where}: {line}")


def parse(text, names):
    """The last value printed under each name, as float; a missing or garbled value raises."""
    found = {}
    for match in VALUE.finditer(text):
        found[match.group(1).lower()] = match.group(2).rstrip(",")
    values = {}
    for name in names:
        raw = found.get(name.lower())
        if raw is None:
            raise SimulationError(f"no value printed for {name}")
        try:
            values[name] = float(raw)
        except ValueError as error:
            raise SimulationError(f"{name} = {raw!r} is not a number") from error
    return values


def run_batch(deck, path, names):
    """Write the deck, run `ngspice -b` once, and return the named values."""
    path = Path(path)
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                            env=ENVIRONMENT)
    text = result.stdout + result.stderr
    path.with_suffix(".log").write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exit {result.returncode}, see {path.with_suffix('.log')}")
    check(text, str(path))
    return parse(text, names)


class Session:
    """One ngspice process in pipe mode, fed one command block at a time."""

    MARK = "end_of_block"

    def __init__(self, deck, path, timeout=600):
        self.path = Path(path)
        self.path.write_text(deck)
        self.timeout = timeout
        self.log = open(self.path.with_suffix(".log"), "w")
        master, slave = pty.openpty()
        self.master = master
        self.process = subprocess.Popen(
            ["ngspice", "-p", self.path.name], cwd=self.path.parent, env=ENVIRONMENT,
            stdin=subprocess.PIPE, stdout=slave, stderr=slave, text=True)
        os.close(slave)
        self.buffer = b""
        self.command(f"set mark = {self.MARK}")

    def command(self, text):
        """Run the lines of `text` and return what ngspice printed for them."""
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice ended with {self.process.returncode}")
        # The prompt repeats the command line, so the marker is built from a variable.
        start = time.monotonic()
        self.process.stdin.write(text + "\necho @@{$mark}@@\n")
        self.process.stdin.flush()
        tag = f"@@{self.MARK}@@".encode()
        while tag not in self.buffer:
            ready, _, _ = select.select([self.master], [], [], self.timeout)
            if not ready:
                raise SimulationError(f"ngspice gave no answer within {self.timeout} s")
            try:
                chunk = os.read(self.master, 1 << 16)
            except OSError:
                chunk = b""
            if not chunk:
                tail = self.buffer.decode(errors="replace").strip().splitlines()[-3:]
                raise SimulationError(f"ngspice ended with {self.process.wait()}: {' / '.join(tail)}")
            self.buffer += chunk
        out, _, self.buffer = self.buffer.partition(tag)
        text_out = out.decode(errors="replace").replace("\r", "")
        self.log.write(text_out)
        self.log.write(f"\n* block wall time {time.monotonic() - start:.3f} s\n")
        self.log.flush()
        check(text_out, str(self.path))
        return text_out

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(10)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        os.close(self.master)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def print_figures(tag, run, errors):
    """Exit status of a command bench: its figures as name = value, or 1 with the error."""
    try:
        values = run()
    except errors as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
