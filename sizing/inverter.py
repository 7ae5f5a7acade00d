# ------------------------------------------------------------------ #
# inverter.py  Cell inverter switching threshold over T, V, corner   #
# ------------------------------------------------------------------ #

import measure
from spice import CORNERS, Job, column, control_block, device_geometry, library_line

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
WN_UM = 0.42
WP_UM = (0.42, 0.55, 0.64, 0.84)
LENGTHS_UM = (0.15, 0.25)
TEMPS_C = (0, 27, 85)
SUPPLIES_V = (1.62, 1.8, 1.98)
OFFSET_LIMIT_MV = 35.0
MOVE_BUDGET_MV = 7.0
VIN_LOW, VIN_HIGH, VIN_STEP = 0.4, 1.4, 0.001


def sizes():
    return [(wp, length) for length in LENGTHS_UM for wp in WP_UM]


def corners(quick):
    return ("tt",) if quick else CORNERS


def deck(corner):
    lines = [
        f"* cell inverter transfer at {corner}",
        library_line(corner),
        f".temp {TEMPS_C[0]}",
        f"Vdd vdd 0 {SUPPLIES_V[0]}",
        "Vin in 0 0",
    ]
    for index, (wp, length) in enumerate(sizes()):
        lines.append(f"Xn{index} out{index} in 0 0 {NFET} w={WN_UM} l={length} {device_geometry(WN_UM)}")
        lines.append(f"Xp{index} out{index} in vdd vdd {PFET} w={wp} l={length} {device_geometry(wp)}")
    vectors = " ".join(f"v(out{index})" for index in range(len(sizes())))
    steps = []
    for temp in TEMPS_C:
        steps.append(f"option temp={temp}")
        for vdd in SUPPLIES_V:
            steps += [f"alter vdd dc={vdd}", f"dc vin {VIN_LOW} {VIN_HIGH} {VIN_STEP}",
                      f"wrdata vtc_{temp}_{vdd:.2f}.txt {vectors}"]
    lines.append(control_block("\n".join(steps)))
    return "\n".join(lines)


def jobs(quick):
    outputs = [f"vtc_{t}_{v:.2f}.txt" for t in TEMPS_C for v in SUPPLIES_V]
    return [Job(f"inverter_{corner}", deck(corner), outputs) for corner in corners(quick)]


def pick_best(worst_moves, worst_offsets):
    """Size with the least worst-case move among those inside the offset limit."""
    inside = [index for index, offset in enumerate(worst_offsets) if abs(offset) <= OFFSET_LIMIT_MV]
    candidates = inside if inside else list(range(len(worst_moves)))
    return candidates[measure.least_index([worst_moves[index] for index in candidates])]


def build(results, quick, context):
    points = {}
    for corner in corners(quick):
        outputs = results[f"inverter_{corner}"]
        for temp in TEMPS_C:
            for vdd in SUPPLIES_V:
                table = outputs[f"vtc_{temp}_{vdd:.2f}.txt"]
                vin = next(iter(table.values()))
                for index in range(len(sizes())):
                    v_m = measure.switching_threshold(vin, column(table, f"v(out{index})"))
                    points[(corner, temp, vdd, index)] = v_m

    moves, worst_moves, worst_offsets = {}, [], []
    for index in range(len(sizes())):
        offsets_all = []
        for corner in corners(quick):
            offsets = [1e3 * (points[(corner, t, v, index)] - v / 2) for t in TEMPS_C for v in SUPPLIES_V]
            moves[(corner, index)] = measure.spread(offsets)
            offsets_all += offsets
        corner_moves = [moves[(corner, index)] for corner in corners(quick)]
        worst_moves.append(corner_moves[measure.worst_index(corner_moves)])
        worst_offsets.append(offsets_all[measure.worst_index(offsets_all)])
    best = pick_best(worst_moves, worst_offsets)
    context["inverter_best"] = (sizes()[best], worst_moves[best], worst_offsets[best])

    header = ["corner", "temp_c", "vdd_v", "wn_um", "wp_um", "l_um", "v_m_v", "v_m_offset_mv", "move_mv",
              "worst_move_mv", "worst_offset_mv", "best"]
    rows = []
    for index, (wp, length) in enumerate(sizes()):
        for corner in corners(quick):
            for temp in TEMPS_C:
                for vdd in SUPPLIES_V:
                    v_m = points[(corner, temp, vdd, index)]
                    rows.append([corner, temp, vdd, WN_UM, wp, length, round(v_m, 5),
                                 round(1e3 * (v_m - vdd / 2), 2), round(moves[(corner, index)], 2),
                                 round(worst_moves[index], 2), round(worst_offsets[index], 2),
                                 int(index == best)])
    return header, rows
