"""Batch ngspice runs in their own folders, judged line by line."""

import os
import re
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

KIT = "sky130A"
DONE = "ophel-sizer: deck done"
PROGRESS = "progress:"

# A line is an ngspice error when it holds one of these. Each is a message that ngspice
# prints only on a failure, so a harmless line that merely holds the letters "error"
# (a title, a node name, an echo) is not taken for one.
ERROR_PATTERNS = [re.compile(p) for p in (
    r"(?<![A-Za-z])Error\s*(:|on line)",
    r"^\s*error\s*:",
    r"\bERROR\b",
    r"\b[Ff]atal\b",
    r"simulation\(s\) aborted",
    r"[Tt]imestep too small",
    r"could not find a valid modelname",
    r"no such vector",
    r"no such variable",
    r"is not available or has zero length",
    r"[Uu]nknown (subckt|model|device|parameter)",
)]
FIGURE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


class KitError(SpiceError):
    pass


@dataclass(frozen=True)
class Kit:
    root: Path
    name: str
    library: Path
    spinit: Path

    def lib_line(self, section):
        return f'.lib "{self.library}" {section}'


def find_kit(pdk_root=None, name=KIT):
    """The kit's combined library and spinit, from PDK_ROOT alone."""
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds the sky130A kit")
    root = Path(pdk_root)
    if not (root / name).is_dir():
        raise KitError(f"PDK_ROOT={root} has no kit named {name}")
    combined = root / name / "libs.tech" / "combined"
    library, spinit = combined / "sky130.lib.spice", combined / "spinit"
    for path in (library, spinit):
        if not path.is_file():
            raise KitError(f"PDK_ROOT={root}: the kit file {path} is missing")
    return Kit(root, name, library, spinit)


# STARTED RUNS
# Every run this module starts is recorded with the number of model libraries its deck
# loads, so that a caller or a test can count model loads without timing anything.

_started = []
_started_lock = threading.Lock()


@dataclass(frozen=True)
class Started:
    deck: Path
    libraries: int


def started():
    with _started_lock:
        return list(_started)


def library_loads(deck):
    return sum(1 for line in deck.splitlines() if re.match(r"^\s*\.lib\s", line, re.I))


# RUN

@dataclass
class Result:
    folder: Path
    log: str
    values: dict = field(default_factory=dict)


def error_line(text):
    for line in text.splitlines():
        if any(p.search(line) for p in ERROR_PATTERNS):
            return line.strip()
    return None


def parse_values(text, names):
    """`name = value` lines for the expected names; each must appear once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            if any(line.strip().startswith(name + " ") or line.strip() == name for name in names):
                raise SpiceError(f"cannot read the line {line.strip()!r}")
            continue
        name, value = match.groups()
        if name not in names:
            continue
        if name in found:
            raise SpiceError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"cannot read the line {line.strip()!r}") from None
        if not np.isfinite(number):
            raise SpiceError(f"{name} = {value} is not a finite number")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"the run printed no value for {', '.join(missing)}")
    return found


def check_deck(deck):
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", deck, re.M):
        raise SpiceError("the deck does not set num_threads=1")
    if not re.search(rf"^\s*echo\s+{re.escape(DONE)}\s*$", deck, re.M):
        raise SpiceError(f"the deck does not echo its done line ({DONE})")


def run(deck, folder, *, name="deck", values=(), files=(), progress=None, kit=None):
    """Run one deck in its own folder and fail on anything that is not a clean finish."""
    check_deck(deck)
    kit = kit or find_kit()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spinit.read_text())
    for output in files:
        (folder / output).unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with _started_lock:
        _started.append(Started(path, library_loads(deck)))

    # ngspice's notes on stderr would land inside the figure lines of a shared pipe, so
    # stderr goes to its own file and is judged after the run.
    lines = []
    errors = folder / f"{name}.err"
    try:
        with open(errors, "w") as error_file:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                                       stdout=subprocess.PIPE, stderr=error_file, text=True, errors="replace")
            for line in process.stdout:
                lines.append(line)
                if progress and line.startswith(PROGRESS):
                    progress(line[len(PROGRESS):].strip())
            status = process.wait()
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    output = "".join(lines)
    log = output + errors.read_text(errors="replace")
    (folder / f"{name}.log").write_text(log)

    where = f"{path}"
    bad = error_line(log)
    if bad:
        raise SpiceError(f"{where}: ngspice reports: {bad}")
    last = next((line.strip() for line in reversed(lines) if line.strip()), "no output")
    if status != 0:
        raise SpiceError(f"{where}: ngspice exited with status {status} (last line: {last})")
    if not any(line.strip() == DONE for line in lines):
        raise SpiceError(f"{where}: ngspice stopped before the end of the deck (last line: {last})")
    missing = [output for output in files if not (folder / output).is_file()]
    if missing:
        raise SpiceError(f"{where}: the run wrote no {', '.join(missing)}")
    try:
        found = parse_values(output, list(values))
    except SpiceError as error:
        raise SpiceError(f"{where}: {error}") from None
    return Result(folder, log, found)


# DATA FILES

def read_wrdata(path, columns, rows):
    """Blocks written by `wrdata` with wr_vecnames and appendwrite: a header, then `rows` rows.

    Every header must name exactly `columns`, and every block must hold `rows` rows of
    numbers, so a short, cut or garbled file fails here.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"{path}: cannot read ({error.strerror})") from None
    blocks, block = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            if words != list(columns):
                raise SpiceError(f"{path}:{number}: header does not name the expected columns") from None
            if block is not None and len(block) != rows:
                raise SpiceError(f"{path}:{number}: block holds {len(block)} rows, not {rows}")
            block = []
            blocks.append(block)
            continue
        if block is None:
            raise SpiceError(f"{path}:{number}: data before the first header")
        if len(row) != len(columns):
            raise SpiceError(f"{path}:{number}: {len(row)} numbers, not {len(columns)}")
        block.append(row)
    if not blocks:
        raise SpiceError(f"{path}: no data")
    if len(blocks[-1]) != rows:
        raise SpiceError(f"{path}: last block holds {len(blocks[-1])} rows, not {rows}")
    data = np.array(blocks, dtype=float)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: holds a value that is not a finite number")
    return data
