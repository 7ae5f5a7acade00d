#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# readpath.py  Read path block figures at every corner               #
# ------------------------------------------------------------------ #

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure
import spice
from spice import Job, control_block, library_line

PROJECT_ROOT = Path(__file__).resolve().parent.parent
DESIGN = PROJECT_ROOT / "design"
OUTPUT_DIR = PROJECT_ROOT / "build" / "readpath"

CORNER_POINTS = {
    "tt": (27, 1.8),
    "ss": (0, 1.62),
    "ff": (85, 1.98),
    "sf": (85, 1.62),
    "fs": (85, 1.62),
}
# Crossing points, run once outside CI: (FET corner, passives, temp, supply)
# The first two keep the passives of signoff's ss and ff corners, and the
# last two swap them, so that slow devices meet small resistors and MIMs.
CROSSING_POINTS = {
    "ss_cold_high": ("ss", "high", 0, 1.98),
    "ff_hot_low":   ("ff", "low", 85, 1.62),
    "ss_low_rc":    ("ss", "low", 0, 1.62),
    "ff_high_rc":   ("ff", "high", 85, 1.98),
}
COMBINED = Path(spice.MODEL_LIB).parent
TEMPERATURES = (0, 27, 85)
SUPPLIES = (1.62, 1.8, 1.98)
CELL_OFFSETS_MV = (-100, -20, 20, 100)
OFFSET_AMPLIFIERS = 32
OFFSET_STEP_MV = 4.0
OFFSET_SPAN_MV = 80.0
OFFSET_COMMON_V = 0.25
OFFSET_SEEDS = (2101, 2102)
DECISION_NS = 10.0
RESOLVE_COMMONS = (0.05, 0.3, 0.5)
SENTINEL = -999.0


def crossing_library(name, mismatch=False):
    """A library section of one FET corner with the passives of another."""
    fets, passives, _, _ = CROSSING_POINTS[name]
    legacy = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}[passives]
    parts = [f"parameters_fet_{fets}.spice", f"parameters_res_{passives}.spice", f"parameters_cap_{passives}.spice",
             "models_global.spice", "models_fet.spice", "models_bjt.spice", "models_diodes.spice",
             "models_resistors.spice", "models_capacitors.spice"]
    lines = [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {COMBINED / 'continuous' / part}" for part in parts]
    lines += [f".include {COMBINED / 'corners' / (fets + '.spice')}",
              f".include {COMBINED / 'corners' / fets / 'specialized_cells.spice'}",
              f".include {COMBINED / 'rescap' / (legacy + '.spice')}",
              f".include {COMBINED / 'rescap' / (legacy + '__lin.spice')}"]
    return lines


def corner_point(corner):
    if corner in CORNER_POINTS:
        return CORNER_POINTS[corner]
    _, _, temp_c, supply = CROSSING_POINTS[corner]
    return temp_c, supply


def header(corner, temp_c, blocks, section=None):
    if corner in CROSSING_POINTS:
        model = crossing_library(corner, mismatch=section is not None and section.endswith("_mm"))
    else:
        model = [library_line(section or corner)]
    lines = [f"* read path figure, {corner} {temp_c} C"] + model
    lines += [f".include {DESIGN / (block + '.spice')}" for block in blocks]
    lines += [".option gmin=1e-19 abstol=1e-19", f".temp {temp_c}"]
    return lines


def norton(name, node, value, resistance=1.0, reference="0"):
    """A voltage behind a resistance, as a current into it."""
    if isinstance(value, (int, float)):
        wave = f"{value / resistance:.6g}"
    else:
        wave = "pwl(" + " ".join(f"{t:.6g} {v / resistance:.6g}" for t, v in value) + ")"
    return [f"i{name} {reference} {node} {wave}", f"r{name} {node} {reference} {resistance:g}"]


def edge(low, high, at, rise=0.1e-9):
    return [(0, low), (at, low), (at + rise, high)]


def pulse(low, high, start, stop, rise=0.1e-9):
    return [(0, low), (start, low), (start + rise, high), (stop, high), (stop + rise, low)]


def figures_block(names):
    """Preset every figure to the sentinel; a failed meas leaves it there."""
    return "\n".join(f"let {name} = {SENTINEL}" for name in names)


def write_figures(names):
    return f"print {' '.join(names)} > figures.txt"


# ------------------------------------------------------------------ #
# decks                                                              #
# ------------------------------------------------------------------ #

def start_deck(corner):
    """X from VSS, VDDA ramped in 1 us; then 1 nA into X for C_X."""
    temp_c, supply = corner_point(corner)
    lines = header(corner, temp_c, ["puc_cell"])
    lines += norton("vdd", "vdd", supply)
    lines += norton("vdda", "vdda", [(0, 0), (100e-9, 0), (1.1e-6, supply)])
    lines += [
        "xcell vdd vdda 0 0 0 bl puc_cell",
        "cbl bl 0 40f",
        "bhold xcell.x 0 i=v(xcell.x)*1e-3*(time<50n ? 1 : 0)",
        "iinject 0 xcell.x pwl(0 0 1.2u 0 1.201u 1n)",
        ".tran 1n 2.1u",
    ]
    names = ["start_mv", "c_x_ff"]
    body = f"""run
{figures_block(names)}
meas tran xstart find v(xcell.x) at=1.15u
meas tran xlow find v(xcell.x) at=1.5u
meas tran xhigh find v(xcell.x) at=2.0u
let start_mv = (xstart - {supply / 2})*1000
let c_x_ff = 1e-9*0.5e-6/(xhigh - xlow)*1e15
{write_figures(names)}"""
    return "\n".join(lines + [control_block(body)])


def island_card(text):
    """The island diode's instance line and model card, out of the cell's netlist."""
    instance, card, inside = None, [], False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == "disland":
            instance = line
        if fields and fields[0].lower() == ".model" and len(fields) > 1 and fields[1] == "island_pw2dn":
            inside = True
            card.append(line)
            continue
        if inside and line.startswith("+"):
            card.append(line)
            continue
        inside = False
    if instance is None or not card:
        raise measure.MeasureError("no island diode or no island_pw2dn card in the cell")
    area = [f for f in instance.split() if f.lower().startswith("area=")]
    perimeter = [f for f in instance.split() if f.lower().startswith("pj=")]
    if len(area) != 1 or len(perimeter) != 1:
        raise measure.MeasureError(f"island diode without one area and one pj: {instance!r}")
    return f"{area[0]} {perimeter[0]}", card


def balance_deck(corner, temp_c=85):
    """Net current into X held at VDD/2, against the island diode's own."""
    _, supply = corner_point(corner)
    geometry, card = island_card((DESIGN / "puc_cell.spice").read_text())
    lines = header(corner, temp_c, ["puc_cell"])
    lines += card
    lines += [f"vdd vdd 0 {supply}", f"vhold hold 0 {supply / 2}", "vsense hold xcell.x 0",
              "xcell vdd vdd 0 0 0 0 puc_cell",
              "visland hold anode 0", f"dalone anode vdd island_pw2dn {geometry}"]
    names = ["net_fa", "island_fa"]
    body = f"""op
{figures_block(names)}
let net_fa = -i(vsense)*1e15
let island_fa = -i(visland)*1e15
{write_figures(names)}"""
    return "\n".join(lines + [control_block(body)])


def crowbar_deck(corner):
    """Supply current of one cell inverter with X held at VDD/2."""
    temp_c, supply = corner_point(corner)
    lines = header(corner, temp_c, ["puc_cell"])
    lines += norton("vdd", "vdd", supply)
    lines += norton("vddr", "vddr", supply, 100.0)
    lines += norton("hold", "xcell.x", supply / 2, 1.0)
    lines += ["xcell vdd vdd vddr 0 0 bl puc_cell", "cbl bl 0 40f"]
    names = ["crowbar_ua"]
    body = f"""op
{figures_block(names)}
let crowbar_ua = ({supply} - v(vddr))/100*1e6
{write_figures(names)}"""
    return "\n".join(lines + [control_block(body)])


def inject_deck(corner, temp_c, supply):
    """XR against VREF 3 ns after SMP falls, VREF through 1 kohm and 1 pF."""
    lines = header(corner, temp_c, ["puc_cell", "ref_cell"])
    lines += norton("vdd", "vdd", supply)
    lines += norton("vref", "vref", supply / 2, 1e3)
    lines += ["cvref vref 0 1p"]
    lines += norton("smp", "smp", [(0, supply), (10e-9, supply), (10.15e-9, 0)], 100.0)
    lines += norton("smpb", "smpb", edge(0, supply, 10e-9, 0.15e-9), 100.0)
    lines += ["xref vdd vdd 0 0 0 smp smpb vref bl ref_cell", "cbl bl 0 40f", ".tran 5p 14n"]
    names = ["inject_mv", "track_mv"]
    body = f"""run
{figures_block(names)}
meas tran xbefore find v(xref.xr) at=9.9n
meas tran xafter find v(xref.xr) at=13n
meas tran vafter find v(vref) at=13n
let inject_mv = (xafter - vafter)*1000
let track_mv = (xbefore - {supply / 2})*1000
{write_figures(names)}"""
    return "\n".join(lines + [control_block(body)])


COLUMN_PORTS = ("VDD VDDA VDDP IDLE " + " ".join(f"VDDR{r}" for r in range(16)) + " VDDRF VSS "
                + " ".join(f"WL{r}" for r in range(16)) + " WLR PCH SAE SMP SMPB VREF Q")


def column_instance(name, q_node):
    nets = {"VDD": "vdd", "VDDA": "vdd", "VDDP": "vdd", "IDLE": "0", "VDDRF": "vddrf", "VSS": "0",
            "WLR": "wlr", "PCH": "pch", "SAE": "sae", "SMP": "smp", "SMPB": "smpb", "VREF": "vref",
            "Q": q_node, "VDDR0": "vddr0", "WL0": "wl0"}
    ports = [nets.get(port, "0") for port in COLUMN_PORTS.split()]
    return f"{name} " + " ".join(ports) + " column"


# Read timing in ns from the falling edge that raises READ
T_SMP = 5.0
T_ROWPWR = 15.0
T_OPEN = 16.5
T_CLOSE = 18.5
T_SAE = 18.6
T_END = 25.0


def read_deck(corner):
    """Four columns read at once, cell 0 of each held at VREF + offset and released."""
    temp_c, supply = corner_point(corner)
    ns = 1e-9
    lines = header(corner, temp_c, ["puc_cell", "ref_cell", "precharge", "sense_amp", "column"])
    lines += norton("vdd", "vdd", supply)
    lines += norton("vref", "vref", supply / 2, 1e3) + ["cvref vref 0 1p"]
    lines += norton("smp", "smp", pulse(supply, 0, T_SMP * ns, T_END * ns), 100.0)
    lines += norton("smpb", "smpb", pulse(0, supply, T_SMP * ns, T_END * ns), 100.0)
    lines += norton("vddr0", "vddr0", pulse(0, supply, T_ROWPWR * ns, 30 * ns, 0.2 * ns), 50.0)
    lines += norton("vddrf", "vddrf", pulse(0, supply, T_ROWPWR * ns, 30 * ns, 0.2 * ns), 50.0)
    lines += norton("pch", "pch", pulse(supply, 0, T_OPEN * ns, T_END * ns), 100.0)
    lines += norton("wl0", "wl0", pulse(0, supply, T_OPEN * ns, T_CLOSE * ns), 100.0)
    lines += norton("wlr", "wlr", pulse(0, supply, T_OPEN * ns, T_CLOSE * ns), 100.0)
    lines += norton("sae", "sae", pulse(0, supply, T_SAE * ns, T_END * ns), 100.0)
    for index, offset in enumerate(CELL_OFFSETS_MV):
        target = supply / 2 + offset / 1000
        lines.append(column_instance(f"xcol{index}", f"q{index}"))
        lines.append(f"bhold{index} 0 xcol{index}.xcell0.x "
                     f"i=({target:.6g} - v(xcol{index}.xcell0.x))*1e-3*(time<{T_SMP + 5:g}n ? 1 : 0)")
    # Pass gate ceiling: the same gate at the word line's level, carrying 100 nA
    lines += ["xceiling vdd vdd ceilnode 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
              "+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1",
              "iceiling ceilnode 0 100n",
              f".tran 10p {T_END + 2:g}n"]
    names = ["ceiling_v", "blr"]
    names += [f"diff{index}" for index in range(len(CELL_OFFSETS_MV))]
    names += [f"qout{index}" for index in range(len(CELL_OFFSETS_MV))]
    names += ["kick_x_mv", "kick_xr_mv"]
    measures = [f"meas tran fire when v(sae)={supply / 2} rise=1",
                "meas tran ceiling_v find v(ceilnode) at=fire",
                "meas tran blr find v(xcol0.blr) at=fire"]
    for index in range(len(CELL_OFFSETS_MV)):
        measures += [f"meas tran bl{index} find v(xcol{index}.bl) at=fire",
                     f"meas tran br{index} find v(xcol{index}.blr) at=fire",
                     f"let diff{index} = (bl{index} - br{index})*1000",
                     f"meas tran qout{index} find v(q{index}) at={T_END - 0.5:g}n"]
    # Kick of X and of XR from the row supply, up to the word line's opening
    measures += [f"meas tran xheld find v(xcol2.xcell0.x) at={T_ROWPWR - 0.5:g}n",
                 f"meas tran xopen find v(xcol2.xcell0.x) at={T_OPEN - 0.05:g}n",
                 f"meas tran xrheld find v(xcol2.xref.xr) at={T_ROWPWR - 0.5:g}n",
                 f"meas tran xropen find v(xcol2.xref.xr) at={T_OPEN - 0.05:g}n",
                 "let kick_x_mv = (xopen - xheld)*1000",
                 "let kick_xr_mv = (xropen - xrheld)*1000"]
    body = "run\n" + figures_block(names) + "\n" + "\n".join(measures) + "\n" + write_figures(names)
    return "\n".join(lines + [control_block(body)])


def precharge_deck(corner):
    """BL of 40 fF from 0.5 V; time from PCH at half supply to BL at 5 mV."""
    temp_c, supply = corner_point(corner)
    lines = header(corner, temp_c, ["precharge"])
    lines += norton("pch", "pch", edge(0, supply, 1e-9), 100.0)
    lines += ["xpre 0 bl pch precharge", "cbl bl 0 40f", ".ic v(bl)=0.5", ".tran 5p 21n uic"]
    names = ["return_ns", "final_mv"]
    body = f"""run
{figures_block(names)}
meas tran rise when v(pch)={supply / 2} rise=1
meas tran low when v(bl)=0.005 fall=1
meas tran final find v(bl) at=21n
let return_ns = (low - rise)*1e9
let final_mv = final*1000
{write_figures(names)}"""
    return "\n".join(lines + [control_block(body)])


def resolve_deck(corner, common_v):
    """Two decisions: the first sets Q to 0, the second flips it with 15 mV."""
    temp_c, supply = corner_point(corner)
    ns = 1e-9
    half = 0.0075
    lines = header(corner, temp_c, ["sense_amp"])
    lines += norton("vdd", "vdd", supply)
    lines += norton("sae", "sae", pulse(0, supply, 2 * ns, 7 * ns) + [(12 * ns, 0), (12.1 * ns, supply)], 100.0)
    lines += norton("inp", "inp", [(0, common_v + half), (8 * ns, common_v + half), (8.1 * ns, common_v - half)], 10e3)
    lines += norton("inn", "inn", [(0, common_v - half), (8 * ns, common_v - half), (8.1 * ns, common_v + half)], 10e3)
    lines += ["cinp inp 0 35f", "cinn inn 0 35f", "xamp vdd 0 0 sae inp inn q sense_amp", "cq q 0 5f",
              ".tran 5p 16n"]
    names = ["resolve_ns", "q_first", "q_second"]
    body = f"""run
{figures_block(names)}
meas tran q_first find v(q) at=6.5n
meas tran fire when v(sae)={supply / 2} rise=1 td=10n
meas tran flip when v(q)={supply / 2} rise=1 td=10n
meas tran q_second find v(q) at=15.5n
let resolve_ns = (flip - fire)*1e9
{write_figures(names)}"""
    return "\n".join(lines + [control_block(body)])


def offset_steps():
    """Differential inputs INP - INN of the staircase, from +span down to -span."""
    count = int(round(2 * OFFSET_SPAN_MV / OFFSET_STEP_MV)) + 1
    return [OFFSET_SPAN_MV - OFFSET_STEP_MV * k for k in range(count)]


def offset_deck(corner, seed):
    """Amplifiers with the kit's mismatch, INP stepped down one step a decision."""
    temp_c, supply = corner_point(corner)
    ns = 1e-9
    steps = offset_steps()
    lines = header(corner, temp_c, ["sense_amp"], section=f"{corner}_mm")
    lines.append(f".option seed={seed}")
    lines += norton("vdd", "vdd", supply)
    sae, inp = [(0, 0)], [(0, OFFSET_COMMON_V + steps[0] / 1000)]
    for k, step in enumerate(steps):
        start = (k * DECISION_NS + 4) * ns
        sae += [(start, 0), (start + 0.1 * ns, supply), (start + 5 * ns, supply), (start + 5.1 * ns, 0)]
        if k:
            change = (k * DECISION_NS + 1) * ns
            inp += [(change, OFFSET_COMMON_V + steps[k - 1] / 1000), (change + 0.1 * ns, OFFSET_COMMON_V + step / 1000)]
    lines += norton("sae", "sae", sae, 100.0)
    lines += norton("inp", "inp", inp, 100.0)
    lines += norton("inn", "inn", OFFSET_COMMON_V, 100.0)
    for amp in range(OFFSET_AMPLIFIERS):
        lines.append(f"xamp{amp} vdd 0 0 sae inp inn q{amp} sense_amp")
    lines.append(f".tran 20p {len(steps) * DECISION_NS + 2:g}n")
    names = [f"flip{amp}" for amp in range(OFFSET_AMPLIFIERS)]
    measures = [f"meas tran flip{amp} when v(q{amp})={supply / 2} rise=1 td={DECISION_NS + 9:g}n"
                for amp in range(OFFSET_AMPLIFIERS)]
    measures += [f"meas tran first{amp} find v(q{amp}) at={DECISION_NS:g}n" for amp in range(OFFSET_AMPLIFIERS)]
    names += [f"first{amp}" for amp in range(OFFSET_AMPLIFIERS)]
    body = "run\n" + figures_block(names) + "\n" + "\n".join(measures) + "\n" + write_figures(names)
    return "\n".join(lines + [control_block(body)])


# ------------------------------------------------------------------ #
# figures                                                            #
# ------------------------------------------------------------------ #

def parse_figures(text):
    """'name = value' lines as ngspice prints scalars."""
    result = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split("=")
        if len(fields) != 2:
            raise measure.MeasureError(f"line {number}: not 'name = value': {line!r}")
        name = fields[0].strip().lower()
        try:
            value = float(fields[1])
        except ValueError:
            raise measure.MeasureError(f"line {number}: {fields[1].strip()!r} is not a number") from None
        if not np.isfinite(value):
            raise measure.MeasureError(f"line {number}: {name} is not finite")
        if name in result:
            raise measure.MeasureError(f"line {number}: {name} given twice")
        result[name] = value
    return result


def figures(text, names, allow_sentinel=()):
    """The named figures; a missing one or a sentinel left by a failed meas fails."""
    table = parse_figures(text)
    result = {}
    for name in names:
        if name.lower() not in table:
            raise measure.MeasureError(f"{name}: missing from the figures")
        value = table[name.lower()]
        if value == SENTINEL and name not in allow_sentinel:
            raise measure.MeasureError(f"{name}: its measurement failed")
        result[name] = value
    return result


def offset_from_flip(flip_time_s, first_q, supply):
    """Input offset of one amplifier from the time its Q first rose.

    The decision that sets Q is k = floor((t - 4 ns) / 10 ns) and its input
    is steps[k]. Q = 1 means INP < INN + offset, so the offset is the mean of
    the first input that gave 1 and the last one that gave 0.
    """
    steps = offset_steps()
    if first_q > supply / 2:
        raise measure.MeasureError("Q was already 1 at the first decision: offset beyond the span")
    if flip_time_s == SENTINEL:
        raise measure.MeasureError("Q never rose: offset beyond the span")
    k = int(np.floor((flip_time_s * 1e9 - 4.0) / DECISION_NS))
    if k < 1 or k >= len(steps):
        raise measure.MeasureError(f"flip at {flip_time_s:g} s lies outside the staircase")
    return -(steps[k] + steps[k - 1]) / 2


def offset_statistics(offsets_mv):
    values = np.asarray(offsets_mv, dtype=float)
    if values.size < 8:
        raise measure.MeasureError("too few amplifiers for a sigma")
    return float(np.mean(values)), float(np.std(values, ddof=1))


# ------------------------------------------------------------------ #
# runs                                                               #
# ------------------------------------------------------------------ #

def run_figures(job, run_root):
    """Run one deck and return the text of its figures file."""
    path = Path(run_root) / job.name / "figures.txt"
    path.unlink(missing_ok=True)
    spice.run_job(job, run_root)
    if not path.is_file():
        raise spice.SimulationError(f"{job.name}: no figures written")
    return path.read_text()


def jobs_for(figure, corner):
    out = []
    if figure == "start":
        return [Job(f"start_{corner}", start_deck(corner), out)]
    if figure == "crowbar":
        return [Job(f"crowbar_{corner}", crowbar_deck(corner), out)]
    if figure == "balance":
        return [Job(f"balance_{corner}", balance_deck(corner), out)]
    if figure == "inject":
        return [Job(f"inject_{corner}_{t}c_{int(v * 100)}", inject_deck(corner, t, v), out)
                for t in TEMPERATURES for v in SUPPLIES]
    if figure == "read":
        return [Job(f"read_{corner}", read_deck(corner), out)]
    if figure == "precharge":
        return [Job(f"precharge_{corner}", precharge_deck(corner), out)]
    if figure == "resolve":
        return [Job(f"resolve_{corner}_{int(c * 100)}", resolve_deck(corner, c), out) for c in RESOLVE_COMMONS]
    if figure == "offset":
        return [Job(f"offset_{corner}_{seed}", offset_deck(corner, seed), out) for seed in OFFSET_SEEDS]
    raise ValueError(f"unknown figure {figure}")


def summarize(figure, corner, results):
    temp_c, supply = corner_point(corner)
    rows = []
    if figure == "start":
        f = figures(results[f"start_{corner}"], ["start_mv", "c_x_ff"])
        rows.append([figure, corner, "start_mv", f["start_mv"]])
        rows.append([figure, corner, "c_x_ff", f["c_x_ff"]])
    elif figure == "crowbar":
        f = figures(results[f"crowbar_{corner}"], ["crowbar_ua"])
        rows.append([figure, corner, "crowbar_ua", f["crowbar_ua"]])
    elif figure == "balance":
        f = figures(results[f"balance_{corner}"], ["net_fa", "island_fa"])
        rows.append([figure, corner, "net_into_x_fa_85c", f["net_fa"]])
        rows.append([figure, corner, "island_fa_85c", f["island_fa"]])
    elif figure == "inject":
        values = []
        for t in TEMPERATURES:
            for v in SUPPLIES:
                f = figures(results[f"inject_{corner}_{t}c_{int(v * 100)}"], ["inject_mv", "track_mv"])
                values.append(f["inject_mv"])
                rows.append([figure, corner, f"inject_mv_{t}c_{v}v", f["inject_mv"]])
                rows.append([figure, corner, f"track_mv_{t}c_{v}v", f["track_mv"]])
        rows.append([figure, corner, "inject_span_mv", max(values) - min(values)])
    elif figure == "read":
        names = ["ceiling_v", "blr"] + [f"diff{i}" for i in range(4)] + [f"qout{i}" for i in range(4)]
        names += ["kick_x_mv", "kick_xr_mv"]
        f = figures(results[f"read_{corner}"], names)
        for index, offset in enumerate(CELL_OFFSETS_MV):
            rows.append([figure, corner, f"diff_mv_{offset:+d}", f[f"diff{index}"]])
            rows.append([figure, corner, f"q_{offset:+d}", int(f[f"qout{index}"] > supply / 2)])
        for name in ("ceiling_v", "blr", "kick_x_mv", "kick_xr_mv"):
            rows.append([figure, corner, name, f[name]])
    elif figure == "precharge":
        f = figures(results[f"precharge_{corner}"], ["return_ns", "final_mv"])
        rows.append([figure, corner, "return_ns", f["return_ns"]])
        rows.append([figure, corner, "final_mv", f["final_mv"]])
    elif figure == "resolve":
        for common in RESOLVE_COMMONS:
            f = figures(results[f"resolve_{corner}_{int(common * 100)}"],
                        ["resolve_ns", "q_first", "q_second"])
            if f["q_first"] > supply / 2 or f["q_second"] < supply / 2:
                raise measure.MeasureError(f"resolve {corner} {common} V: wrong decisions")
            rows.append([figure, corner, f"resolve_ns_{common}v", f["resolve_ns"]])
    elif figure == "offset":
        offsets = []
        for seed in OFFSET_SEEDS:
            table = results[f"offset_{corner}_{seed}"]
            for amp in range(OFFSET_AMPLIFIERS):
                values = figures(table, [f"flip{amp}", f"first{amp}"], allow_sentinel=[f"flip{amp}"])
                flip, first = values[f"flip{amp}"], values[f"first{amp}"]
                offsets.append(offset_from_flip(flip, first, supply))
        mean, sigma = offset_statistics(offsets)
        rows.append([figure, corner, "offset_mean_mv", mean])
        rows.append([figure, corner, "offset_sigma_mv", sigma])
        rows.append([figure, corner, "offset_count", len(offsets)])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read path block figures, written to build/readpath/")
    parser.add_argument("--figure", action="append", required=True,
                        choices=["start", "crowbar", "balance", "inject", "read", "precharge", "resolve", "offset"])
    parser.add_argument("--corner", action="append", choices=list(CORNER_POINTS) + list(CROSSING_POINTS))
    parser.add_argument("--output", type=Path, default=OUTPUT_DIR)
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(CORNER_POINTS)
    run_root = arguments.output / "runs"
    plan = [(figure, corner, jobs_for(figure, corner)) for figure in arguments.figure for corner in corners]
    jobs = [job for _, _, group in plan for job in group]
    with ThreadPoolExecutor(max_workers=spice.MAX_PARALLEL) as pool:
        futures = {job.name: pool.submit(run_figures, job, run_root) for job in jobs}
    results, failed = {}, []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except spice.SimulationError as exc:
            failed.append(f"{name}: {exc}")
    rows = []
    for figure, corner, group in plan:
        if any(job.name not in results for job in group):
            continue
        try:
            rows += summarize(figure, corner, results)
        except (measure.MeasureError, spice.SimulationError) as exc:
            failed.append(f"{figure} {corner}: {exc}")
    arguments.output.mkdir(parents=True, exist_ok=True)
    name = "_".join(arguments.figure) + "_" + "_".join(corners) + ".csv"
    with (arguments.output / name).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["figure", "corner", "name", "value"])
        writer.writerows(rows)
    for row in rows:
        print(f"{row[0]:<10} {row[1]:<3} {row[2]:<24} {row[3]:.4g}" if isinstance(row[3], float)
              else f"{row[0]:<10} {row[1]:<3} {row[2]:<24} {row[3]}")
    for line in failed:
        print("FAILED", line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
