# ------------------------------------------------------------------ #
# island.py  Island pw2dn diode against extra leaker drain area      #
# ------------------------------------------------------------------ #

import numpy as np

import measure
from leakage import DEVICE
from mismatch import LENGTHS_UM
from spice import CORNERS, Job, column, control_block, library_line

DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"
ISLAND_AREA_UM2 = 1.69
ISLAND_PERIMETER_UM = 5.2
REVERSE_V = 0.9
TEMPS_C = (0, 27, 55, 85)
WIDTH_UM = 0.42
BASE_AD_UM2 = 0.1218
BASE_PD_UM = 1.42
PD_PER_AREA = 2.0
DELTAS_UM2 = (0.0, 0.5, 1.0)


def grid(quick):
    if quick:
        return ("tt",), (0.25, 0.5)
    return CORNERS, LENGTHS_UM


def deck(corner, lengths):
    lines = [
        f"* island {DIODE} and {DEVICE} drain junction, {REVERSE_V} V reverse",
        library_line(corner),
        ".option gmin=1e-20 abstol=1e-20",
        f".temp {TEMPS_C[0]}",
        f"Vreverse bias 0 {REVERSE_V}",
        "Vsenseisland bias cathode 0",
        f"Xisland 0 cathode {DIODE} area={ISLAND_AREA_UM2} perim={ISLAND_PERIMETER_UM}",
    ]
    vectors = ["i(vsenseisland)"]
    for index, length in enumerate(lengths):
        for step, delta in enumerate(DELTAS_UM2):
            name = f"l{index}a{step}"
            drain_area = BASE_AD_UM2 + delta
            drain_perimeter = BASE_PD_UM + PD_PER_AREA * delta
            lines.append(f"Vsense{name} bias d{name} 0")
            lines.append(f"X{name} d{name} 0 0 0 {DEVICE} w={WIDTH_UM} l={length} "
                         f"ad={drain_area:.6g} as={BASE_AD_UM2} pd={drain_perimeter:.6g} ps={BASE_PD_UM}")
            vectors.append(f"i(vsense{name})")
    steps = []
    for temp in TEMPS_C:
        steps += [f"option temp={temp}", "op", f"wrdata island_{temp}.txt {' '.join(vectors)}"]
    lines.append(control_block("\n".join(steps)))
    return "\n".join(lines)


def jobs(quick):
    corners, lengths = grid(quick)
    return [Job(f"island_{corner}", deck(corner, lengths), [f"island_{t}.txt" for t in TEMPS_C])
            for corner in corners]


def balancing_area(deltas, currents, island_current):
    """Extra drain area (um2) whose added junction current equals the island's."""
    currents = np.asarray(currents, dtype=float)
    extra = currents - currents[0]
    return measure.linear_match(deltas, extra, island_current)


def build(results, quick, context):
    corners, lengths = grid(quick)
    header = ["corner", "temp_c", "l_um", "i_island_a", "i_drain_per_um2_a", "i_leak_a",
              "island_over_leak", "delta_ad_um2"]
    rows = []
    for corner in corners:
        for temp in TEMPS_C:
            table = results[f"island_{corner}"][f"island_{temp}.txt"]
            island = float(column(table, "i(vsenseisland)")[0])
            if island <= 0:
                raise ValueError(f"island diode at {corner} {temp} C is not reverse biased: {island}")
            for index, length in enumerate(lengths):
                currents = [float(column(table, f"i(vsensel{index}a{step})")[0]) for step in range(len(DELTAS_UM2))]
                slope = np.polyfit(DELTAS_UM2, np.array(currents) - currents[0], 1)[0]
                if slope <= 0:
                    raise ValueError(f"drain junction current does not grow with area at {corner} {temp} C")
                delta = balancing_area(DELTAS_UM2, currents, island)
                rows.append([corner, temp, length, island, slope, currents[0], island / currents[0],
                             round(delta, 5)])
    return header, rows
