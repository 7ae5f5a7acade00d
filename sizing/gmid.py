# ------------------------------------------------------------------ #
# gmid.py  gm/ID, ID/W and gm/gds of 1.8 V devices                   #
# ------------------------------------------------------------------ #

import numpy as np

import measure
from spice import Job, column, control_block, device_geometry, library_line

LENGTHS_UM = (0.15, 0.3, 0.5)
WIDTH_UM = 1.0
VDD = 1.8
VDS = 0.9
VDS_STEP = 0.1
VGS_STEP = 0.01
TEMP_C = 27
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def deck():
    lines = [
        "* gm/ID sweep of nfet_01v8 and pfet_01v8",
        library_line("tt"),
        f".temp {TEMP_C}",
        f"Vdd vdd 0 {VDD}",
        f"Vdn dn 0 {VDS}",
        f"Vdp dp 0 {VDD - VDS}",
        "Vgn gn 0 0",
        "Vgp vdd gp 0",
    ]
    geometry = device_geometry(WIDTH_UM)
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"Vsensen{index} dn dn{index} 0")
        lines.append(f"Xn{index} dn{index} gn 0 0 {NFET} w={WIDTH_UM} l={length} {geometry}")
        lines.append(f"Vsensep{index} dp{index} dp 0")
        lines.append(f"Xp{index} dp{index} gp vdd vdd {PFET} w={WIDTH_UM} l={length} {geometry}")
    nvectors = " ".join(f"i(vsensen{index})" for index in range(len(LENGTHS_UM)))
    pvectors = " ".join(f"i(vsensep{index})" for index in range(len(LENGTHS_UM)))
    steps = []
    for label, vds in (("low", VDS - VDS_STEP / 2), ("mid", VDS), ("high", VDS + VDS_STEP / 2)):
        steps += [
            f"alter vdn dc={vds:.4f}",
            f"alter vdp dc={VDD - vds:.4f}",
            f"dc vgn 0 {VDD} {VGS_STEP}",
            f"wrdata n_{label}.txt {nvectors}",
            f"dc vgp 0 {VDD} {VGS_STEP}",
            f"wrdata p_{label}.txt {pvectors}",
        ]
    lines.append(control_block("\n".join(steps)))
    return "\n".join(lines)


def jobs(quick):
    outputs = [f"{kind}_{label}.txt" for kind in "np" for label in ("low", "mid", "high")]
    return [Job("gmid_tt", deck(), outputs)]


def build(results, quick, context):
    outputs = results["gmid_tt"]
    header = ["device", "corner", "temp_c", "l_um", "w_um", "vds_v", "vgs_v", "id_a", "id_per_w_a_per_um",
              "gm_over_id_per_v", "gm_s", "gds_s", "gm_over_gds"]
    rows = []
    for kind, device in (("n", NFET), ("p", PFET)):
        mid, low, high = (outputs[f"{kind}_{label}.txt"] for label in ("mid", "low", "high"))
        vgs = next(iter(mid.values()))
        for index, length in enumerate(LENGTHS_UM):
            name = f"i(vsense{kind}{index})"
            current = np.abs(column(mid, name))
            if np.any(current <= 0):
                raise ValueError(f"{device} L={length}: zero current in the sweep")
            ratio = measure.gm_over_id(vgs, current)
            gm = ratio * current
            gds = measure.output_conductance(column(low, name), column(high, name), VDS_STEP)
            for point in range(vgs.size):
                gain = gm[point] / gds[point] if gds[point] > 0 else float("inf")
                rows.append([device, "tt", TEMP_C, length, WIDTH_UM, VDS, round(float(vgs[point]), 4),
                             float(current[point]), float(current[point]) / WIDTH_UM, round(float(ratio[point]), 4),
                             float(gm[point]), float(gds[point]), round(gain, 3)])
    return header, rows
