# ------------------------------------------------------------------ #
# dibl.py  DIBL coefficient and V_A of nfet_01v8_lvt                 #
# ------------------------------------------------------------------ #

import numpy as np

import measure
from leakage import DEVICE, LENGTHS_UM, WIDTHS_UM
from spice import Job, column, control_block, device_geometry, library_line

CONDITIONS = (("tt", 27), ("ss", 0), ("ff", 85))
QUICK_CONDITIONS = (("tt", 27),)
QUICK_LENGTHS_UM = (0.15, 0.25, 0.35, 0.5, 1.0)
VDD = 1.8
VDS_LOW, VDS_HIGH = 0.3, 1.5
VGS_HALF_WIDTH = 0.05
VDS_FOR_SLOPE = VDD / 2


def grid(quick):
    if quick:
        return QUICK_CONDITIONS, [(0.42, l) for l in QUICK_LENGTHS_UM]
    return CONDITIONS, [(w, l) for w in WIDTHS_UM for l in LENGTHS_UM]


def deck(corner, temp, geometries):
    devices = []
    for index, (width, length) in enumerate(geometries):
        devices.append(f"Vsense{index} drain d{index} 0")
        devices.append(f"Xdut{index} d{index} gate 0 0 {DEVICE} w={width} l={length} {device_geometry(width)}")
    vectors = " ".join(f"i(vsense{index})" for index in range(len(geometries)))
    steps = [
        f"dc vdrain {VDS_LOW - 0.1:.2f} {VDS_HIGH + 0.1:.2f} 0.02",
        f"wrdata vds.txt {vectors}",
        f"dc vgate {-2 * VGS_HALF_WIDTH:.3f} {2 * VGS_HALF_WIDTH:.3f} 0.005",
        f"wrdata vgs.txt {vectors}",
    ]
    return "\n".join([
        f"* DIBL of {DEVICE}: I_D against V_DS at V_GS = 0, and against V_GS",
        library_line(corner),
        ".option gmin=1e-20 abstol=1e-20",
        f".temp {temp}",
        f"Vdrain drain 0 {VDS_FOR_SLOPE}",
        "Vgate gate 0 0",
        *devices,
        control_block("\n".join(steps)),
    ])


def jobs(quick):
    conditions, geometries = grid(quick)
    return [Job(f"dibl_{corner}_{temp}", deck(corner, temp, geometries), ["vds.txt", "vgs.txt"])
            for corner, temp in conditions]


def first_column(table):
    return next(iter(table.values()))


def build(results, quick, context):
    conditions, geometries = grid(quick)
    header = ["corner", "temp_c", "w_um", "l_um", "n", "eta", "eta_mv_per_v", "v_a_v"]
    rows = []
    eta_tt = {}
    for corner, temp in conditions:
        outputs = results[f"dibl_{corner}_{temp}"]
        vds_table, vgs_table = outputs["vds.txt"], outputs["vgs.txt"]
        vds, vgs = first_column(vds_table), first_column(vgs_table)
        for index, (width, length) in enumerate(geometries):
            name = f"i(vsense{index})"
            n = measure.slope_factor(vgs, column(vgs_table, name), temp, 0.0, VGS_HALF_WIDTH)
            eta = measure.dibl_eta(vds, column(vds_table, name), n, temp, VDS_LOW, VDS_HIGH)
            v_a = measure.early_voltage(n, eta, temp, VDD)
            rows.append([corner, temp, width, length, round(n, 4), eta, round(1e3 * eta, 3), round(v_a, 4)])
            if (corner, temp) == ("tt", 27):
                eta_tt[(width, length)] = (n, eta, v_a)
    context["eta_tt"] = eta_tt
    return header, rows
