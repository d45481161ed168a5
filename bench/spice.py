# ngspice runner
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECK_NAME = "deck.sp"
RUN_NAME = "run.inc"
ERROR_LINE = re.compile(r"^\s*(error\b|warning from checkvalid)", re.IGNORECASE)
MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")
INCLUDE_LINE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)

# Levels above the leaf cells, which the sign-off's netlist does not hold
LEVELS = ("spice/afe.sp", "spice/dfe.sp", "spice/slice.sp")
CPU_NAME = "ngspice.cpu"


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    """Corner header, cell netlist and supply of one bench run."""
    header: str
    netlist: str
    vdd: float


@dataclass
class Result:
    log: str
    folder: Path
    data: dict = field(default_factory=dict)

    def measure(self, name):
        """Return the value that a .meas or meas line printed under name."""
        values = {}
        for line in self.log.splitlines():
            match = MEASURE_LINE.match(line)
            if match:
                values[match.group(1).lower()] = float(match.group(2))
        if name.lower() not in values:
            raise SpiceError(f"measure {name} missing from the ngspice log in {self.folder}")
        return values[name.lower()]


def spiceinit_text():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    source = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SpiceError(f"{source} not found")
    return source.read_text() + "\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n"


def read_wrdata(path):
    """Parse a wrdata file (header and single scale) into {vector: array}.

    A vector written as two columns of one name is complex (real, imaginary).
    """
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise SpiceError(f"{path} holds no data")
    names = lines[0].split()
    table = np.loadtxt(lines[1:], ndmin=2)
    if table.shape[1] != len(names):
        raise SpiceError(f"{path}: {len(names)} names for {table.shape[1]} columns")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns


def distinct_times(record, names=None):
    """Real vectors of a wrdata record without the repeated time points that ngspice writes at breakpoints."""
    t = np.real(record["time"])
    keep = np.concatenate((np.diff(t) > 0, [True]))
    return {name: np.real(record[name])[keep] for name in (record if names is None else ("time", *names))}


def collect(log, folder, outputs):
    """Check a run's log and read its outputs."""
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise SpiceError(f"ngspice reported errors in {folder}: " + " | ".join(errors[:5]))
    result = Result(log=log, folder=folder)
    for name in outputs:
        path = folder / name
        if not path.is_file():
            raise SpiceError(f"ngspice wrote no {name} in {folder}")
        result.data[name] = read_wrdata(path)
    return result


def run(deck_text, workdir=None, outputs=()) -> Result:
    """Run deck_text in ngspice batch mode and return a Result.

    The deck goes into workdir (a fresh temporary folder when None) beside a
    copy of the PDK .spiceinit, to which num_threads=1, wr_vecnames and
    wr_singlescale are added. outputs names the wrdata files to parse into
    Result.data. A non-zero exit, an error line, a missing vector or a missing
    output raises SpiceError.
    """
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice not found on PATH")

    if workdir is None:
        folder = Path(tempfile.mkdtemp(prefix="spice_"))
    else:
        folder = Path(workdir)
        folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / DECK_NAME).write_text(deck_text)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    # Run with the output in files and keep the child's own CPU time
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "ngspice.out", "w+") as stream:
        process = subprocess.Popen([executable, "-b", DECK_NAME], cwd=folder, env=environment,
                                   stdout=stream, stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stream.seek(0)
        log = stream.read()
    (folder / "ngspice.out").unlink()
    (folder / "ngspice.log").write_text(log)
    (folder / CPU_NAME).write_text(f"{usage.ru_utime + usage.ru_stime:.2f}\n")

    if process.returncode != 0:
        errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
        raise SpiceError(f"ngspice exited with {process.returncode} in {folder}: " + " | ".join(errors[:5]))
    return collect(log, folder, outputs)


def pwl_source(name, plus, minus, times, values):
    """Return a PWL voltage source line with continuation lines."""
    points = [f"{time:.6e} {value:.6g}" for time, value in zip(times, values)]
    rows = [" ".join(points[start:start + 6]) for start in range(0, len(points), 6)]
    return f"{name} {plus} {minus} pwl(\n+ " + "\n+ ".join(rows) + " )\n"


def bench_deck(path, setting, run_text=None):
    """A deck of bench/ as it runs at the setting's corner.

    The deck's corner include becomes the setting's header, its leaf cell includes become the
    setting's netlist, and its include of bench/runs/ becomes run.inc, which holds run_text.
    Every other line stays as written, with relative includes made absolute.
    """
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if not path.is_file():
        raise SpiceError(f"deck {path} not found")
    lines, corner, cells, runs = [], 0, 0, 0
    for line in path.read_text().splitlines():
        match = INCLUDE_LINE.match(line)
        name = match.group(1) if match else None
        if name is None or Path(name).is_absolute():
            lines.append(line)
        elif name.startswith("bench/corners/"):
            lines.append(f".include {setting.header}")
            corner += 1
        elif name.startswith("spice/") and name not in LEVELS:
            if cells == 0:
                lines.append(f".include {setting.netlist}")
            cells += 1
        elif name.startswith("bench/runs/"):
            lines.append(f".include {RUN_NAME}")
            runs += 1
        elif (ROOT / name).is_file():
            lines.append(f".include {ROOT / name}")
        else:
            lines.append(line)
    if corner != 1 or cells == 0:
        raise SpiceError(f"{path.name} needs one corner include and its cell includes")
    if runs != (run_text is not None):
        raise SpiceError(f"{path.name} has {runs} run includes for {'a' if run_text else 'no'} run file")
    return "\n".join(lines) + "\n"


def run_deck(path, setting, workdir, run_text=None, outputs=()) -> Result:
    """Run a deck of bench/ at the setting's corner in workdir, with run_text as its run file."""
    deck_text = bench_deck(path, setting, run_text)
    folder = Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    if run_text is not None:
        (folder / RUN_NAME).write_text(run_text)
    return run(deck_text, folder, outputs)
