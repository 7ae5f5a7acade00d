#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# flow.py  Stock flow, routed slack and energy of phekey_seq          #
# ------------------------------------------------------------------ #

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
FLOW    = ROOT / "flow"
CONFIG  = FLOW / "config.mk"
WORK    = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "phekey_seq" / "base"
LOGS    = WORK / "logs" / "sky130hd" / "phekey_seq" / "base"
POWER   = WORK / "power"

BITS          = 256
SETTLE_PERIOD = 10000.0
SLACK_LINE    = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
TOTAL_LINE    = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")


class ReportError(Exception):
    pass


# ---------------------------------------------------------------- parsers

def parse_timing(text, corners):
    """Worst setup and hold slack (ns) at each corner of a report_checks log."""
    worst = {"max": {}, "min": {}}
    blocks = text.split("Startpoint:")[1:]
    if not blocks:
        raise ReportError("no timing paths in the report")
    for block in blocks:
        kind = re.search(r"^Path Type:\s*(max|min)\s*$", block, re.M)
        corner = re.search(r"^Corner:\s*(\S+)\s*$", block, re.M)
        slacks = [SLACK_LINE.match(line) for line in block.splitlines()]
        slacks = [m for m in slacks if m]
        if not kind or not corner or len(slacks) != 1:
            raise ReportError("path without exactly one type, corner and slack")
        value = float(slacks[0].group(1))
        if (value < 0) != (slacks[0].group(2) == "VIOLATED"):
            raise ReportError("slack sign disagrees with its verdict")
        table = worst[kind.group(1)]
        name = corner.group(1)
        table[name] = min(value, table.get(name, value))
    for kind in ("max", "min"):
        for name in corners:
            if name not in worst[kind]:
                raise ReportError(f"no {kind} path at corner {name}")
        extra = set(worst[kind]) - set(corners)
        if extra:
            raise ReportError(f"unexpected corners {sorted(extra)}")
    return worst["max"], worst["min"]


def parse_antennas(text):
    """Net violations of check_antennas."""
    found = re.findall(r"Found (\d+) net violations\.", text)
    if len(found) != 1:
        raise ReportError("antenna check result missing or repeated")
    return int(found[0])


def parse_route_drc(metrics):
    """DRC violations left by detailed routing, from its metrics."""
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise ReportError("detailed route DRC count missing")
    return value


def parse_power(text):
    """Total power (W) of report_power."""
    totals = [TOTAL_LINE.match(line) for line in text.splitlines()]
    totals = [m for m in totals if m]
    if len(totals) != 1:
        raise ReportError("power total missing or repeated")
    internal, switching, leakage, total = (float(v) for v in totals[0].groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ReportError("power total does not add up")
    annotated = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not annotated or int(annotated.group(1)) != 0:
        raise ReportError("pins without activity from the VCD")
    return total, leakage


def parse_run(text):
    """Dumped span (ns) and CLK_READ edges printed by the power bench."""
    values = dict(re.findall(r"^(run_ns|read_edges) = (\S+)$", text, re.M))
    if set(values) != {"run_ns", "read_edges"}:
        raise ReportError("power bench did not print its run")
    span, edges = float(values["run_ns"]), int(values["read_edges"])
    if span <= 0 or edges < 0:
        raise ReportError("power bench run is empty")
    return span, edges


def energy_pj(power_w, span_ns):
    """Energy of a mean power held over a span."""
    return power_w * span_ns * 1e3


# ---------------------------------------------------------------- steps

def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=WORK, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ReportError(f"{command[0]} failed, see {log}")
    return Path(log).read_text()


def flow_variables(names):
    command = ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}"] + [f"print-{name}" for name in names]
    text = subprocess.run(command, cwd=WORK, capture_output=True, text=True, check=True).stdout
    values = dict(line.split(": ", 1) for line in text.splitlines() if ": " in line)
    return {name: values[name].strip() for name in names}


def stock_flow(env, cores):
    # from a clean start, so every figure is this run's
    subprocess.run(["rm", "-rf", "results", "logs", "reports", "objects"], cwd=WORK, check=True)
    run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={WORK}", f"NUM_CORES={cores}"], WORK / "flow.log", env)


def routed_timing(env):
    variables = flow_variables(["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    corners = variables["CORNERS"].split()
    timing_env = dict(env, PHEKEY_RESULTS=str(RESULTS), PHEKEY_SDC=str(FLOW / "phekey_seq.sdc"), **variables)
    timing = run(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")], WORK / "timing.log", timing_env)
    setup, hold = parse_timing(timing, corners)
    antennas = parse_antennas(timing)
    drc = parse_route_drc(json.loads((LOGS / "5_2_route.json").read_text()))
    return corners, setup, hold, drc, antennas


def routed_energy(env):
    POWER.mkdir(parents=True, exist_ok=True)
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(POWER / "run.vvp"),
         str(cells / "verilog" / "primitives.v"), str(cells / "verilog" / "sky130_fd_sc_hd.v"),
         str(RESULTS / "6_final.v"), str(ROOT / "tb" / "array_model.sv"),
         str(ROOT / "tb" / "phekey_seq_power_tb.sv")], POWER / "compile.log")

    # each phase from its own dump, the whole run and its two parts
    energy = {}
    for phase in ("run", "settle", "read"):
        vcd = POWER / f"{phase}.vcd"
        span, edges = parse_run(run(["vvp", "-n", str(POWER / "run.vvp"), f"+vcd={vcd}", f"+phase={phase}"],
                                    POWER / f"{phase}.log"))
        power_env = dict(env, PHEKEY_RESULTS=str(RESULTS), PHEKEY_VCD=str(vcd),
                         PHEKEY_VCD_SCOPE="phekey_seq_power_tb/dut",
                         PHEKEY_TYPICAL_LIB=str(cells / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"),
                         PHEKEY_SETTLE_PERIOD=f"{SETTLE_PERIOD}",
                         PHEKEY_READ_PERIOD=f"{span / edges:.6f}" if edges else "",
                         PHEKEY_START_PERIOD=f"{span:.3f}" if phase != "read" else "")
        total, leakage = parse_power(run(["openroad", "-no_init", "-exit", str(FLOW / "power.tcl")],
                                         WORK / f"power_{phase}.log", power_env))
        energy[phase] = (span, total, leakage, energy_pj(total, span))
    return energy


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    cores = os.environ.get("NUM_CORES", "2")
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=cores)
    begin = time.time()

    stock_flow(env, cores)
    corners, setup, hold, drc, antennas = routed_timing(env)
    energy = routed_energy(env)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {drc + antennas}")
    print(f"route_drc = {drc}")
    print(f"route_antenna_nets = {antennas}")
    for name in corners:
        print(f"setup_slack_{name}_ns = {setup[name]:.4f}")
        print(f"hold_slack_{name}_ns = {hold[name]:.4f}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    span, total, leakage, whole = energy["run"]
    print(f"seq_run_ms = {span * 1e-6:.4f}")
    print(f"seq_power_uw = {total * 1e6:.4f}")
    print(f"seq_leakage_nw = {leakage * 1e9:.4f}")
    print(f"seq_energy_pj = {whole:.2f}")
    print(f"seq_energy_pj_per_bit = {whole / BITS:.3f}")
    print(f"seq_energy_settle_pj = {energy['settle'][3]:.2f}")
    print(f"seq_energy_read_pj = {energy['read'][3]:.2f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"flow_wall_s = {time.time() - begin:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError, KeyError, ValueError, subprocess.CalledProcessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
