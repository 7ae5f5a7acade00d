# ------------------------------------------------------------------ #
# leakage.py  Off-state leakage of nfet_01v8_lvt over W, L, T        #
# ------------------------------------------------------------------ #

from spice import CORNERS, Job, column, control_block, device_geometry, library_line

DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
WIDTHS_UM = (0.42, 0.84, 2.0, 4.0)
LENGTHS_UM = (0.15, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0)
TEMPS_C = (0, 27, 85)
DRAIN_V = 0.9

QUICK_WIDTHS_UM = (0.42,)
QUICK_LENGTHS_UM = (0.15, 0.5)
QUICK_CORNERS = ("tt", "ss")


def grid(quick):
    if quick:
        return QUICK_CORNERS, QUICK_WIDTHS_UM, QUICK_LENGTHS_UM
    return CORNERS, WIDTHS_UM, LENGTHS_UM


def off_devices(geometries, drain_node="drain"):
    lines = []
    for index, (width, length) in enumerate(geometries):
        lines.append(f"Vsense{index} {drain_node} d{index} 0")
        lines.append(f"Xleak{index} d{index} 0 0 0 {DEVICE} w={width} l={length} {device_geometry(width)}")
    return lines


def deck(corner, geometries):
    vectors = " ".join(f"i(vsense{index})" for index in range(len(geometries)))
    steps = []
    for temp in TEMPS_C:
        steps += [f"option temp={temp}", "op", f"wrdata leak_{temp}.txt {vectors}"]
    return "\n".join([
        f"* leakage of {DEVICE}, gate, source and body at 0, drain at {DRAIN_V} V",
        library_line(corner),
        ".option gmin=1e-20 abstol=1e-20",
        f".temp {TEMPS_C[0]}",
        f"Vdrain drain 0 {DRAIN_V}",
        *off_devices(geometries),
        control_block("\n".join(steps)),
    ])


def jobs(quick):
    corners, widths, lengths = grid(quick)
    geometries = [(w, l) for w in widths for l in lengths]
    return [
        Job(f"leakage_{corner}", deck(corner, geometries), [f"leak_{t}.txt" for t in TEMPS_C])
        for corner in corners
    ]


def build(results, quick, context):
    corners, widths, lengths = grid(quick)
    geometries = [(w, l) for w in widths for l in lengths]
    header = ["corner", "temp_c", "w_um", "l_um", "vds_v", "i_leak_a"]
    rows = []
    for corner in corners:
        outputs = results[f"leakage_{corner}"]
        for temp in TEMPS_C:
            table = outputs[f"leak_{temp}.txt"]
            for index, (width, length) in enumerate(geometries):
                current = float(column(table, f"i(vsense{index})")[0])
                if current <= 0:
                    raise ValueError(f"leakage {corner} {temp} C W={width} L={length} is not positive: {current}")
                rows.append([corner, temp, width, length, DRAIN_V, current])
    return header, rows
