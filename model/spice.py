# ngspice runner
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

DECK_NAME = "deck.sp"
ERROR_LINE = re.compile(r"^\s*(error\b|warning from checkvalid)", re.IGNORECASE)
MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")


class SpiceError(RuntimeError):
    pass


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

    environment = dict(os.environ, PDK="ihp-sg13g2")
    process = subprocess.run([executable, "-b", DECK_NAME], cwd=folder, env=environment,
                             capture_output=True, text=True)
    log = process.stdout + process.stderr
    (folder / "ngspice.log").write_text(log)

    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
    if process.returncode != 0 or errors:
        raise SpiceError(f"ngspice exited with {process.returncode} in {folder}: "
                         + " | ".join(errors[:5]))

    result = Result(log=log, folder=folder)
    for name in outputs:
        path = folder / name
        if not path.is_file():
            raise SpiceError(f"ngspice wrote no {name} in {folder}")
        result.data[name] = read_wrdata(path)
    return result


def pwl_source(name, plus, minus, times, values):
    """Return a PWL voltage source line with continuation lines."""
    points = [f"{time:.6e} {value:.6g}" for time, value in zip(times, values)]
    rows = [" ".join(points[start:start + 6]) for start in range(0, len(points), 6)]
    return f"{name} {plus} {minus} pwl(\n+ " + "\n+ ".join(rows) + " )\n"
