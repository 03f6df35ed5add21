import argparse
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import SegoraError

KIT_FOLDERS = {"sky130": "sky130A"}
MODELS = Path("libs.tech/combined/sky130.lib.spice")
RUN_ROOT = Path("build/run")
DECK = "run.sp"
LOG = "ngspice.out"
DONE = "segora: runs written"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# a guard against a hung process only, far above any run of the project
NGSPICE_MINUTES = 20

# ngspice prints these for a failed command, analysis or measure and still exits with status 0
LOG_PROBLEM = re.compile(r"error|warning|fatal|abort|fail|no such|not found|singular|cannot|can't|unknown"
                         r"|could not|no valid", re.IGNORECASE)
LOG_BENIGN = re.compile(r"^Note: (Starting dynamic gmin stepping|Dynamic gmin stepping completed)$")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def add_jobs(parser):
    parser.add_argument("--jobs", type=_jobs, help="ngspice runs at once (default: all cores)")


def _jobs(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of ngspice runs") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count}: needs at least one ngspice run at once")
    return count


def cores():
    return len(os.sched_getaffinity(0))


def models_path(kit="sky130"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SegoraError("PDK_ROOT is not set; ngspice needs the models under $PDK_ROOT")
    if kit not in KIT_FOLDERS:
        raise SegoraError(f"process kit {kit} is not installed here (known: {', '.join(KIT_FOLDERS)})")
    path = Path(root) / KIT_FOLDERS[kit] / MODELS
    if not path.is_file():
        raise SegoraError(f"no models at {path}")
    return path


@dataclass
class Run:
    """One ngspice process: its folder name under the run root, its deck and the files it must write."""
    name: str
    deck: str
    files: dict = field(default_factory=dict)
    outputs: tuple = ()


@dataclass
class Point:
    """One point of a run: control lines that set it up, then the analysis and what it writes."""
    setup: list
    analysis: list


def control(lines):
    """Control block that every run ends with: one thread, then the lines, then the end marker."""
    return [".control", "set num_threads=1", *lines, f"echo {DONE}", ".endc", ".end"]


def sample_points(seed, points):
    """Control lines for the points of one mismatch sample.

    A reset draws a new mismatch sample unless the seed is set again just before it, so every
    point of a sample calls setseed with the sample's seed ahead of its reset.
    """
    if not isinstance(seed, int) or seed <= 0:
        raise SegoraError(f"a mismatch sample needs a positive integer seed, not {seed!r}")
    lines = []
    for point in points:
        lines += [*point.setup, f"setseed {seed}", "reset", *point.analysis]
    return lines


def run(job, root=RUN_ROOT):
    folder = Path(root) / job.name
    folder.mkdir(parents=True, exist_ok=True)
    for name in [LOG, *job.outputs]:
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name, text in job.files.items():
        (folder / name).write_text(text)
    (folder / DECK).write_text(job.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment,
                                timeout=NGSPICE_MINUTES * 60)
    except FileNotFoundError:
        raise SegoraError(f"{folder}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SegoraError(f"{folder}: ngspice did not finish in {NGSPICE_MINUTES} minutes") from None
    (folder / LOG).write_text(result.stdout)
    if result.returncode:
        raise SegoraError(f"{folder}: ngspice exit status {result.returncode}, see {folder / LOG}")
    check_log(folder)
    for name in job.outputs:
        if not (folder / name).is_file():
            raise SegoraError(f"{folder}: ngspice did not write {name}")
    return folder


def run_all(jobs, root=RUN_ROOT, workers=None):
    """Run every job, each in its own folder, with at most one process a core; return the folders in order."""
    jobs = list(jobs)
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise SegoraError("two runs share a folder name")
    workers = min(workers or cores(), cores(), max(1, len(jobs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, job, root) for job in jobs]
        return [future.result() for future in futures]


def check_log(folder):
    folder = Path(folder)
    path = folder / LOG
    if not path.is_file():
        raise SegoraError(f"{folder}: no {LOG}")
    text = path.read_text(errors="replace")
    for line in text.splitlines():
        line = line.strip()
        if LOG_PROBLEM.search(line) and not LOG_BENIGN.match(line):
            raise SegoraError(f"{folder}: ngspice reported '{line}', see {path}")
    if DONE not in text.splitlines():
        raise SegoraError(f"{folder}: ngspice stopped before the end of its control block, see {path}")


def read_figures(folder, names):
    """Figures printed as 'name = value' in the log, each expected name exactly once."""
    folder = Path(folder)
    path = folder / LOG
    if not path.is_file():
        raise SegoraError(f"{folder}: no {LOG}")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split("=", 1)
        if len(words) != 2 or words[0].strip() not in names:
            continue
        match = FIGURE.match(line)
        value = _number(match.group(2)) if match else None
        if value is None:
            raise SegoraError(f"{folder}: {LOG} line {number} cannot be read: {line.strip()[:80]}")
        name = match.group(1)
        if name in found:
            raise SegoraError(f"{folder}: {name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SegoraError(f"{folder}: figure {missing[0]} is missing from {LOG}")
    return found


def read_columns(path, names, points=None, scale=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, scale first (named, if given)."""
    path = Path(path)
    folder = path.parent
    if not path.is_file():
        raise SegoraError(f"{folder}: no {path.name}")
    with path.open(errors="replace") as handle:
        header = handle.readline().split()
        expected = [scale, *names] if scale else list(names)
        found = header if scale else header[1:]
        if found != expected:
            missing = [name for name in expected if name not in found]
            detail = f"vector {missing[0]} is missing" if missing else "header is not as written by the deck"
            raise SegoraError(f"{folder}: {path.name}: {detail}")
        rows = []
        for number, line in enumerate(handle, 2):
            if not line.strip():
                continue
            words = line.split()
            values = [_number(word) for word in words]
            if len(words) != len(header) or any(value is None for value in values):
                raise SegoraError(f"{folder}: {path.name}: line {number} cannot be read: {line.strip()[:80]}")
            rows.append(values)
    if not rows:
        raise SegoraError(f"{folder}: {path.name}: no data")
    if points is not None and len(rows) != points:
        raise SegoraError(f"{folder}: {path.name}: {len(rows)} points, expected {points}")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(header)}


def _number(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None
