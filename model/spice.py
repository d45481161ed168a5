# ngspice runner
import fcntl
import hashlib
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
INCLUDE_LINE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
CPU_NAME = "ngspice.cpu"

# Benches that run the same decks at one corner in one sign-off run (the model and the lane) share
# them through this folder: the first to reach a deck runs it and the others copy its results.
SHARED_RUNS = "SUMLUX_SHARED_RUNS"
SHARED_NOTE = "shared_run.txt"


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


def included_text(text, seen=()):
    """Deck text with each absolute .include replaced by the digest of the file's own lines.

    Comment lines are left out of the digest, so that two copies of a netlist that differ only in
    their title count as one.
    """
    lines = []
    for line in text.splitlines():
        match = INCLUDE_LINE.match(line)
        path = Path(match.group(1)) if match else None
        if path is None or not path.is_absolute() or not path.is_file() or path in seen:
            lines.append(line)
            continue
        body = [row for row in path.read_text(errors="replace").splitlines() if not row.lstrip().startswith("*")]
        inner = included_text("\n".join(body), (*seen, path))
        lines.append(".include " + hashlib.sha256(inner.encode()).hexdigest())
    return "\n".join(lines)


def deck_key(deck_text, outputs):
    """Digest of everything that decides a run's results."""
    digest = hashlib.sha256()
    for part in (shutil.which("ngspice") or "", spiceinit_text(), repr(tuple(outputs)), included_text(deck_text)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def shared_folder():
    value = os.environ.get(SHARED_RUNS)
    return Path(value) if value else None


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
    """Run deck_text, or take the results of the same deck from the shared folder when one is set."""
    shared = shared_folder()
    if shared is None:
        return run_alone(deck_text, workdir, outputs)

    # Hold the deck's lock while it runs, so that a second bench waits for the first one's results
    shared.mkdir(parents=True, exist_ok=True)
    key = deck_key(deck_text, outputs)
    entry = shared / key
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "done").is_file():
            return copy_run(entry, deck_text, workdir, outputs)
        result = run_alone(deck_text, workdir, outputs)
        staging = shared / f"{key}.part"
        shutil.rmtree(staging, ignore_errors=True)
        staging.mkdir()
        for name in ("ngspice.log", CPU_NAME, *outputs):
            shutil.copy2(result.folder / name, staging / name)
        (staging / "done").write_text(f"{result.folder}\n")
        staging.rename(entry)
        return result


def copy_run(entry, deck_text, workdir, outputs):
    """Results of a deck that another bench has run, copied into this run's folder."""
    folder = Path(workdir) if workdir is not None else Path(tempfile.mkdtemp(prefix="spice_"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK_NAME).write_text(deck_text)
    for name in ("ngspice.log", *outputs):
        shutil.copy2(entry / name, folder / name)
    source = (entry / "done").read_text().strip()
    (folder / SHARED_NOTE).write_text(f"Results copied from the identical deck run in {source}\n")
    return collect((folder / "ngspice.log").read_text(), folder, outputs)


def run_alone(deck_text, workdir=None, outputs=()) -> Result:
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
