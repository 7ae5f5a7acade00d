# ------------------------------------------------------------------ #
# spice.py  ngspice batch runs and wrdata parsing for sweeps         #
# ------------------------------------------------------------------ #

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODEL_LIB = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
CELL_LIB = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
MAX_PARALLEL = 2

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# Lines that mean a run cannot be trusted even when ngspice exits 0
FAILURE_PATTERNS = re.compile(
    r"^\s*error|transient op started|timestep too small|simulation\(s\) aborted"
    r"|could not find a valid modelname|gmin stepping failed|source stepping failed",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


@dataclass
class Job:
    name: str
    deck: str
    outputs: list = field(default_factory=list)


def library_line(corner):
    return f".lib {MODEL_LIB} {corner}"


def device_geometry(width_um, junction_length_um=0.29):
    """ad, as, pd, ps for a single-finger device."""
    area = width_um * junction_length_um
    perimeter = 2.0 * (width_um + junction_length_um)
    return f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def parse_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing simulator output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"no data rows in {path}")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise SimulationError(f"repeated column names in {path}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise SimulationError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError as exc:
            raise SimulationError(f"{path}:{number}: {exc}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"NaN or infinity in {path}")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name):
    key = name.lower()
    if key not in table:
        raise SimulationError(f"simulator output lacks {name}")
    return table[key]


def extract_subcircuits(names, source=CELL_LIB):
    """Copy only the named subcircuits out of the kit's cell netlist."""
    if not Path(source).is_file():
        raise SimulationError(f"kit cell netlist {source} is missing")
    wanted = {name.lower() for name in names}
    found, keep, text = set(), False, []
    for line in Path(source).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 1:
            keep = fields[1].lower() in wanted
            if keep:
                found.add(fields[1].lower())
        if keep:
            text.append(line)
        if keep and fields and fields[0].lower() == ".ends":
            keep = False
    missing = wanted - found
    if missing:
        raise SimulationError(f"kit cell netlist lacks {sorted(missing)}")
    return "\n".join(text) + "\n"


def run_job(job, run_root):
    folder = Path(run_root) / job.name
    folder.mkdir(parents=True, exist_ok=True)
    for output in job.outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(job.deck)
    result = subprocess.run(
        ["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
    )
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{job.name}: ngspice exit code {result.returncode}, see {folder}/ngspice.log")
    failure = FAILURE_PATTERNS.search(log)
    if failure:
        raise SimulationError(f"{job.name}: ngspice reported '{failure.group(0).strip()}', see {folder}/ngspice.log")
    return {output: parse_wrdata(folder / output) for output in job.outputs}


def control_block(body):
    return "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        body.strip(),
        ".endc",
        ".end",
        "",
    ])
