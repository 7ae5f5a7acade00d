#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# periphery.py  read_power, row_driver and read_ctrl at every corner  #
# ------------------------------------------------------------------ #

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure
from readpath import CROSSING_POINTS, crossing_library
from spice import Job, SimulationError, column, control_block, library_line, run_job

PROJECT_ROOT = Path(__file__).resolve().parent.parent
DESIGN = PROJECT_ROOT / "design"
OUTPUT = PROJECT_ROOT / "build" / "sizing" / "periphery.csv"
RUN_ROOT = PROJECT_ROOT / "build" / "sizing" / "runs"

CONDITIONS = (("tt", 27, 1.8), ("ss", 0, 1.62), ("ff", 85, 1.98), ("sf", 85, 1.62), ("fs", 85, 1.62))
CROSSINGS = tuple((name, temp, vdd) for name, (_, _, temp, vdd) in CROSSING_POINTS.items())
PERIOD_S = 20e-9
EN_READ_S = 20e-9
READ_RISE_S = 110e-9
ROWPWR_RISE_S = 120e-9
STOP_S = 150e-9
CELLS = 16
ROW_DRIVERS = 17
WAKE_BAND = 0.01

# ---------------------------------------------------------------- loads
# Lumped loads of the blocks that the periphery drives (column side)
LOADS = """\
cwlw  wl   0 20f
cwlrw wlr  0 20f
cwlnw wln  0 20f
cvddr vddr 0 20f
cvddf vddrf 0 20f
cvddn vddrn 0 20f
csae  sae  0 250f
cpch  pch  0 80f
csmp  smp  0 40f
csmpb smpb 0 40f
cwlp  wlpulse 0 60f
"""


def cell_read_devices(path=DESIGN / "puc_cell.spice"):
    """The inverter, its current limit and the pass gate of the drawn cell."""
    lines = path.read_text().splitlines()
    cards, keep = [], False
    for line in lines:
        name = line.split()[0].lower() if line.split() else ""
        if line.startswith("+"):
            if keep:
                cards.append(line)
            continue
        keep = name in ("xinvn", "xinvp", "xlimit", "xpass")
        if keep:
            cards.append(line)
    names = {card.split()[0].lower() for card in cards if not card.startswith("+")}
    if not {"xinvn", "xinvp", "xpass"} <= names:
        raise SimulationError(f"puc_cell.spice read devices found: {sorted(names)}")
    return "\n".join(cards)


def inverter_load(devices):
    """One cell's inverter and pass gate with X as a port."""
    return "\n".join([".subckt cell_read VDD VDDR VSS X WL BL", devices, ".ends cell_read"])


def deck(corner, temp, vdd):
    # Norton sources: a voltage source that drives only gates carries a branch
    # current near zero, which cannot converge to the 1e-19 A tolerance.
    def source(name, node, start):
        level = vdd / 100
        return (f"I{name} 0 {node} PWL(0 0 {start:.6e} 0 {start + 50e-12:.6e} {level:.6g})\n"
                f"R{name} {node} 0 100")

    lines = [
        f"* read periphery at {corner} {temp} C {vdd} V",
        "\n".join(crossing_library(corner)) if corner in CROSSING_POINTS else library_line(corner),
        f".temp {temp}",
        ".option gmin=1e-19 abstol=1e-19 reltol=1e-4",
        f".include {DESIGN / 'read_power.spice'}",
        f".include {DESIGN / 'read_ctrl.spice'}",
        f".include {DESIGN / 'row_driver.spice'}",
        inverter_load(cell_read_devices()),
        f"Vdd vdd 0 {vdd}",
        f"Iref 0 vref {vdd / 2 / 100:.6g}",
        "Rref vref 0 100",
        source("en", "en_read", EN_READ_S),
        source("read", "read", READ_RISE_S),
        source("row", "row", READ_RISE_S),
        source("rowpwr", "rowpwr", ROWPWR_RISE_S),
        f"Iclk 0 clk PULSE(0 {vdd / 100:.6g} 0 50p 50p {PERIOD_S / 2 - 50e-12:.6e} {PERIOD_S:.6e})",
        "Rclk clk 0 100",
        "xpower vdd 0 en_read vddp idle read_power",
        "xctrl vdd vddp 0 vdd en_read idle clk read pch sae smp smpb wlpulse read_ctrl",
        # rows whose inputs sit at VDD, at VREF (the reference) and at VSS
        "xrow  vddp 0 idle wlpulse row rowpwr wl  vddr  row_driver",
        "xref  vddp 0 idle wlpulse row rowpwr wlr vddrf row_driver",
        "xnull vddp 0 idle wlpulse row rowpwr wln vddrn row_driver",
    ]
    # the other 14 row drivers, unselected
    for index in range(ROW_DRIVERS - 3):
        lines.append(f"xidle{index} vddp 0 idle wlpulse 0 0 wli{index} vddri{index} row_driver")
    for index in range(CELLS):
        lines += [
            f"xc{index} vdd vddr 0 vdd wl bl{index} cell_read",
            f"xf{index} vdd vddrf 0 vref wlr blr{index} cell_read",
            f"xn{index} vdd vddrn 0 0 wln bln{index} cell_read",
            f"cbl{index} bl{index} 0 40f",
            f"cblr{index} blr{index} 0 40f",
            f"cbln{index} bln{index} 0 40f",
        ]
    lines.append(LOADS)
    saves = ["v(en_read)", "v(vddp)", "v(idle)", "v(clk)", "v(rowpwr)", "v(wl)", "v(sae)",
             "v(vddr)", "v(vddrf)", "v(vddrn)", "v(pch)", "v(smp)", "v(wlpulse)"]
    body = "\n".join([
        "op",
        "let leak = -i(vdd)",
        "let vddp_idle = v(vddp)",
        "print leak vddp_idle",
        "echo \"leak_a = $&leak\" > op.txt",
        "echo \"vddp_idle_v = $&vddp_idle\" >> op.txt",
        f"tran 5p {STOP_S:.4g} 0 20p",
        "wrdata tran.txt " + " ".join(saves),
    ])
    lines += [".save " + " ".join(saves) + " i(vdd)", control_block(body)]
    return "\n".join(lines)


# ---------------------------------------------------------------- figures

def scalar_line(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise SimulationError(f"expected one '{name} = value' line, found {len(found)}")
    return float(found[0])


def value_at(time, signal, instant):
    """Signal linearly interpolated at one instant inside the record."""
    time, signal = measure._finite_arrays(time, signal)
    if instant < time[0] or instant > time[-1]:
        raise measure.MeasureError(f"{instant} s lies outside the record")
    index = int(time.searchsorted(instant))
    if time[index] == instant:
        return float(signal[index])
    fraction = (instant - time[index - 1]) / (time[index] - time[index - 1])
    return float(signal[index - 1] + fraction * (signal[index] - signal[index - 1]))


def worst_difference(time, signal, reference, start, stop):
    """Signed difference of largest size between two records in a window."""
    time, signal, reference = measure._finite_arrays(time, signal, reference)
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise measure.MeasureError(f"no samples between {start} and {stop} s")
    difference = (signal - reference)[inside]
    return float(difference[measure.worst_index(difference)])


def figures(table, vdd):
    time = next(iter(table.values()))
    half = vdd / 2
    sig = {name: column(table, f"v({name})") for name in
           ("en_read", "vddp", "idle", "clk", "rowpwr", "wl", "sae", "vddr", "vddrf", "vddrn")}
    enable = measure.crossing_time(time, sig["en_read"], half, "rise")
    wake = measure.crossing_time(time, sig["vddp"], (1 - WAKE_BAND) * vdd, "rise", after=enable) - enable
    released = measure.crossing_time(time, sig["idle"], 0.1 * vdd, "fall", after=enable) - enable
    waking = (time > enable) & (time < READ_RISE_S)
    glitch = max(sig["vddr"][waking].max(), 0.0)
    sense_glitch = max(sig["sae"][waking].max(), 0.0)
    opens = measure.crossing_time(time, sig["wl"], half, "rise", after=ROWPWR_RISE_S)
    closes = measure.crossing_time(time, sig["wl"], half, "fall", after=opens)
    sense = measure.crossing_time(time, sig["sae"], half, "rise", after=ROWPWR_RISE_S)
    clock = measure.crossing_time(time, sig["clk"], half, "rise", after=ROWPWR_RISE_S - 1e-9)
    rise_low = measure.crossing_time(time, sig["wl"], 0.1 * vdd, "rise", after=ROWPWR_RISE_S)
    rise_high = measure.crossing_time(time, sig["wl"], 0.9 * vdd, "rise", after=rise_low)
    supply = value_at(time, sig["vddp"], sense)
    reference = value_at(time, sig["vddrf"], sense)
    row_up = measure.crossing_time(time, sig["vddrf"], 0.99 * supply, "rise", after=ROWPWR_RISE_S)
    return {
        "vddp_wake_s": wake,
        "vddp_read_v": supply,
        "idle_release_s": released,
        "vddr_wake_glitch_v": glitch,
        "sae_wake_glitch_v": sense_glitch,
        "gd_after_clk_s": opens - clock,
        "wl_pulse_s": closes - opens,
        "wl_rise_10_90_s": rise_high - rise_low,
        "sae_after_wl_close_s": sense - closes,
        "vddr_up_after_clk_s": row_up - clock,
        "vddrf_droop_v": supply - reference,
        "droop_high_difference_v": worst_difference(time, sig["vddr"], sig["vddrf"], opens, sense),
        "droop_low_difference_v": worst_difference(time, sig["vddrn"], sig["vddrf"], opens, sense),
    }


def main():
    parser = argparse.ArgumentParser(description="read periphery figures at each corner")
    parser.add_argument("--corner", choices=[c[0] for c in CONDITIONS + CROSSINGS], action="append",
                        help="a signoff corner, or a crossing run outside CI")
    chosen = parser.parse_args().corner
    conditions = [c for c in CONDITIONS + CROSSINGS if c[0] in chosen] if chosen else list(CONDITIONS)
    work = [Job(f"periphery_{corner}", deck(corner, temp, vdd), ["tran.txt"])
            for corner, temp, vdd in conditions]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: run_job(job, RUN_ROOT), work))
    rows = []
    for (corner, temp, vdd), job, result in zip(conditions, work, results):
        operating = (RUN_ROOT / job.name / "op.txt").read_text()
        found = figures(result["tran.txt"], vdd)
        found["gated_leak_a"] = scalar_line(operating, "leak_a")
        found["vddp_idle_v"] = scalar_line(operating, "vddp_idle_v")
        for name, value in found.items():
            rows.append([corner, temp, vdd, name, f"{value:.6g}"])
            print(f"{corner:3} {name:26} {value:.4g}")
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    with OUTPUT.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp_c", "vdd_v", "figure", "value"])
        writer.writerows(rows)


if __name__ == "__main__":
    main()
