"""ngspice runs for the benches"""

import os
import resource
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


# ngspice prints these on a failed or aborted run, often with exit code 0
FAILURE_MARKERS = (
    "error:",
    "simulation interrupted",
    "aborted",
    "timestep too small",
    "could not find a valid modelname",
    "unknown subckt",
    "no such vector",
    "doAnalyses: ",
)


def run(deck_text, folder, name, timeout=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    notes = folder / f"{name}.err"

    # run one ngspice in batch mode, single-threaded through the deck's control block
    # Keep stderr in its own file, because a note written there can land inside a printed line.
    with open(log, "w") as out, open(notes, "w") as err:
        try:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                    stderr=err, timeout=timeout).returncode
        except subprocess.TimeoutExpired as expired:
            raise SimulationError(f"{deck}: no result within {timeout} s") from expired
    text = log.read_text(errors="replace")
    noted = notes.read_text(errors="replace")

    if status != 0:
        raise SimulationError(f"{deck}: ngspice exited with {status}, see {log} and {notes}")
    for source, lines in ((log, text), (notes, noted)):
        for line in lines.lower().splitlines():
            if any(marker in line for marker in FAILURE_MARKERS) and "warning" not in line:
                raise SimulationError(f"{deck}: {line.strip()} (see {source})")
    return text


def measured(log):
    """Values that ngspice printed as 'name = number' lines (print, meas)."""
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=":
            try:
                value = float(fields[2])
            except ValueError:
                continue
            # a failed measure prints nan: leave it out, so its use fails as missing
            if np.isfinite(value):
                values[fields[0]] = value
    return values


def read_table(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"{path}: no waveform was written")
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 2:
        raise SimulationError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: the waveform holds NaN or infinite values")

    # drop repeated time points, which ngspice's printed precision makes at breakpoints
    if header[0] == "time":
        keep = np.concatenate([np.diff(data[:, 0]) > 0, [True]])
        data = data[keep]
    return {name: data[:, column] for column, name in enumerate(header)}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set: run this bench through signoff")
    return Path(folder)


def bench_includes():
    names = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(variable)
        if not value or not Path(value).is_file():
            raise SimulationError(f"{variable} does not name a file")
        names.append(f".include {value}")
    return "\n".join(names)
