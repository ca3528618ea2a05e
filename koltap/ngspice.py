"""Runs ngspice in batch mode and reads what it prints."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
# A measure's line goes on with its window, as in "q = 1e-12 from= 1e-09 to= 2e-09"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s*$|\s+(?:from|at|targ|with)=)", re.M)
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def _from_environment(variable):
    name = os.environ.get(variable)
    if not name:
        raise RuntimeError(f"${variable} is not set: run this under signoff or set it")
    path = Path(name)
    if not path.is_file():
        raise RuntimeError(f"${variable} names {path}, which does not exist")
    return path.read_text()


def header():
    return _from_environment("SIGNOFF_HEADER")


def netlist():
    return _from_environment("SIGNOFF_NETLIST")


def run(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # Own start-up file unless signoff gave one
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)

    # The log is written as the run goes, so a long run can be watched
    with open(folder / f"{name}.log", "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, stdout=output,
                              stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text(errors="replace")
    problems = [match.group(0).strip() for match in ERROR.finditer(log)]
    failed = [first or second for first, second in FAILED_MEASURE.findall(log)]
    if done.returncode or problems or failed:
        detail = "; ".join(problems[:3] + [f"measure {name} failed" for name in failed[:3]]) or f"exit {done.returncode}"
        raise RuntimeError(f"ngspice run {path}: {detail}")
    return log


def values(log):
    found = {name.lower(): float(number) for name, number in VALUE.findall(log)}
    if not found:
        raise RuntimeError("the log holds no figure of the form 'name = number'")
    return found


def read_wrdata(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as a dict of columns."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise RuntimeError(f"{path}: the first line must name the columns, starting with time")
    data = numpy.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or len(data) < 2:
        raise RuntimeError(f"{path}: {data.shape[1]} columns under {len(names)} names, {len(data)} rows")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def cpu_seconds():
    """CPU time of this process and every ngspice run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def timed(function, *arguments):
    """A call, with the CPU seconds of the ngspice runs and worker processes that it waited for."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = function(*arguments)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
