"""ngspice runs in private folders, and the wrdata files they leave."""

import csv
import math
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

MAX_JOBS = 4
DEFAULT_JOBS = 2
FINGER_UM = 5.0
DIFFUSION_UM = 0.29

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# ngspice exits with 0 after most control-block failures, so the log is
# searched as well and every expected output file must be present
FAILURE_PATTERNS = re.compile(
    r"\berror\b|timestep too small|simulation\(s\) aborted|interrupted|no such vector",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    library = model_library(Path(root))
    if not library.is_file():
        raise SpiceError(f"PDK_ROOT={root} has no {library.relative_to(root)}")
    return Path(root)


def model_library(root=None):
    root = Path(root) if root is not None else pdk_root()
    return root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def ngspice_executable():
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice is not on PATH")
    return path


def library_line(section):
    return f".lib {model_library()} {section}"


def mosfet(name, drain, gate, source, body, device, width, length):
    """One kit MOSFET with its junction areas, split into fingers of at most 5 um."""
    if width <= 0 or length <= 0:
        raise ValueError(f"{name}: width and length must be positive")
    fingers = max(1, math.ceil(width / FINGER_UM - 1e-9))
    finger = width / fingers
    area = DIFFUSION_UM * finger
    perimeter = 2 * (finger + DIFFUSION_UM)
    line = (
        f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} "
        f"w={finger:.6g} l={length:.6g} ad={area:.6g} as={area:.6g} "
        f"pd={perimeter:.6g} ps={perimeter:.6g}"
    )
    if fingers > 1:
        line += f" m={fingers}"
    return line


def device_parameter(instance, device, parameter):
    return f"@m.{instance}.msky130_fd_pr__{device}[{parameter}]"


@dataclass
class Job:
    name: str
    deck: str
    outputs: list = field(default_factory=list)


@dataclass
class Result:
    name: str
    log: str
    files: dict


def _tail(text, lines=25):
    return "\n".join(text.strip().splitlines()[-lines:])


def run(job):
    executable = ngspice_executable()
    with tempfile.TemporaryDirectory(prefix=f"sizing_{job.name}_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(job.deck)
        completed = subprocess.run(
            [executable, "-b", "deck.sp"],
            cwd=folder,
            capture_output=True,
            text=True,
            env={**os.environ, "HOME": str(folder)},
        )
        log = completed.stdout + completed.stderr
        (folder / "deck.log").write_text(log)

        if completed.returncode != 0:
            raise SpiceError(f"{job.name}: ngspice exited with {completed.returncode}\n{_tail(log)}")
        failures = [line for line in log.splitlines() if FAILURE_PATTERNS.search(line)]
        if failures:
            raise SpiceError(f"{job.name}: ngspice reported a failure\n" + "\n".join(failures[:10]))

        files = {}
        for output in job.outputs:
            path = folder / output
            if not path.is_file():
                raise SpiceError(f"{job.name}: ngspice wrote no {output}\n{_tail(log)}")
            files[output] = path.read_text()
    return Result(job.name, log, files)


def run_all(jobs, workers=DEFAULT_JOBS):
    workers = max(1, min(int(workers), MAX_JOBS, len(jobs)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run, jobs))


def read_wrdata(text, names, source="wrdata output"):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    The first column is the scale and is returned under the key "scale".
    """
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"{source}: empty")

    header = lines[0].split()
    if header[1:] != list(names):
        raise SpiceError(f"{source}: columns {header[1:]} where {list(names)} were expected")

    width = len(header)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise SpiceError(f"{source}: line {number} has {len(fields)} fields, not {width}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError as error:
            raise SpiceError(f"{source}: line {number} is not numeric ({error})") from None
    if not rows:
        raise SpiceError(f"{source}: header without data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{source}: contains nan or inf")
    columns = {"scale": data[:, 0]}
    for index, name in enumerate(names, start=1):
        columns[name] = data[:, index]
    return columns


def write_csv(rows, path, columns):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})
