# ------------------------------------------------------------------ #
# column.py  phekey column layout in SKY130, drawn with gdstk        #
# ------------------------------------------------------------------ #
import os
import sys

import gdstk

# ---------------------------------------------------------------- layers
LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "boundary": (235, 4),
}
TEXT = {"met1": (68, 5), "met2": (69, 5)}

# ---------------------------------------------------------------- device sizes
LEAK_W, LEAK_L = 0.42, 0.5          # both leakers
LOWER_DRAIN = 0.46                  # 0.17 um longer than a minimum drain
INVN_W, INVN_L = 0.42, 0.15
INVP_W, INVP_L = 0.42, 0.42
LIMIT_W, LIMIT_L = 0.42, 4.0        # inverter current limit, gate on VDD
PASS_W, PASS_L = 0.42, 0.15
MIM_VDDA = (1.1, 3.22)              # X to VDDA, width and length
MIM_VSS = (1.0, 1.0)                # X to VSS
PRE_W, PRE_L = 0.42, 0.15
PAIR_W, PAIR_L = 2.0, 0.5           # each of two fingers a side, lvt
LATCH_P_W, LATCH_P_L = 1.0, 0.7     # latch fingers, two a side, lvt pfets
LATCH_N_W, LATCH_N_L = 0.75, 0.5

# ---------------------------------------------------------------- cell frame
ISLAND_MARGIN = 0.34                # leaker diffusion to the n-well ring
TAP_MARGIN = 0.29                   # butted tap to the ring, 0.13 by the rules
ISLAND_H = 1.27                     # n-well spacing across the island (nwell.2a)
DNW_INSIDE = 1.03                   # island to deep n-well edge (nwell.6)
NWELL_OUT = 0.4                     # n-well beyond deep n-well (nwell.5a)
CELL_H = 4.2

SD = 0.29                           # minimum contacted source or drain
TRACK_PITCH = 0.4                   # met1 tracks of the finger rows
PAD_TIER = 0.5                      # gate pads of neighbouring fingers staggered
PAD_GAP = 0.27                      # pad li 0.17 clear of the contact li
SD_TAP = 0.30                       # source beside a butted tap (poly.6)
TAP = 0.32                          # butted tap


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def label(cell, layer, text, x, y):
    number, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


# ---------------------------------------------------------------- contacts and vias
def mcon(cell, x, y):
    box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)


def via1(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cell, x, y):
    box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    box(cell, "met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(cell, x, y):
    box(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met3", x - 0.19, y - 0.16, x + 0.19, y + 0.16)
    box(cell, "met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def stack(cell, x, y, top):
    # met1 up to met3 (or met4) at one point
    via1(cell, x, y)
    via2(cell, x, y)
    if top == "met4":
        via3(cell, x, y)


# ---------------------------------------------------------------- transistor
def contact_column(cell, x, y, w):
    # licons along one source or drain, with li over them
    count = max(1, int((w - 0.08 + 0.17 + 1e-9) // 0.34))
    span = count * 0.17 + (count - 1) * 0.17
    bottom = y + (w - span) / 2
    for k in range(count):
        box(cell, "licon", x, bottom + 0.34 * k, x + 0.17, bottom + 0.34 * k + 0.17)
    box(cell, "li", x, bottom - 0.08, x + 0.17, bottom + span + 0.08)
    return (x, bottom - 0.08, x + 0.17, bottom + span + 0.08)


def gate_contact(cell, x, y):
    # poly pad with licon at (x, y) lower left, joined to the gate
    box(cell, "licon", x, y, x + 0.17, y + 0.17)
    box(cell, "poly", x - 0.05, y - 0.08, x + 0.22, y + 0.25)
    box(cell, "npc", x - 0.1, y - 0.1, x + 0.27, y + 0.27)
    box(cell, "li", x, y - 0.08, x + 0.17, y + 0.25)


def mos(cell, x, y, w, gates, kind="n", lvt=False, tap=False):
    """Diffusion from x, y with gates given as (length, drain length) in turn."""
    source = SD_TAP if tap else SD
    edges = [x]
    position = x + source
    for length, following in gates:
        edges.append(position)
        position += length
        edges.append(position)
        position += following
    right = position
    box(cell, "diff", x, y, right, y + w)
    implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    box(cell, implant, x - (0 if tap else 0.125), y - 0.125, right + 0.125, y + w + 0.125)
    terminals = []
    terminals.append(contact_column(cell, x + source - 0.055 - 0.17, y, w))
    gate_boxes = []
    for k in range(len(gates)):
        left_edge, right_edge = edges[1 + 2 * k], edges[2 + 2 * k]
        box(cell, "poly", left_edge, y - 0.13, right_edge, y + w + 0.13)
        gate_boxes.append((left_edge, right_edge))
        if lvt:
            box(cell, "lvtn", left_edge - 0.18, y - 0.18, right_edge + 0.18, y + w + 0.18)
        terminals.append(contact_column(cell, right_edge + 0.055, y, w))
    if tap:
        box(cell, "tap", x - TAP, y, x, y + w)
        box(cell, tap_implant, x - TAP - 0.125, y - 0.125, x, y + w + 0.125)
        tap_li = contact_column(cell, x - 0.28, y, w)
        box(cell, "li", tap_li[0], tap_li[1], terminals[0][2], tap_li[3])
    return terminals, gate_boxes


def mim(cell, x, y, size):
    # capm at (x, y) over its met3 plate, via3 array up to met4
    w, l = size
    box(cell, "capm", x, y, x + w, y + l)
    box(cell, "met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    box(cell, "met4", x, y, x + w, y + l)
    columns = int((w - 0.28 + 0.2 + 1e-9) // 0.4)
    rows = int((l - 0.28 + 0.2 + 1e-9) // 0.4)
    left = x + (w - (0.4 * columns - 0.2)) / 2
    bottom = y + (l - (0.4 * rows - 0.2)) / 2
    for i in range(columns):
        for j in range(rows):
            box(cell, "via3", left + 0.4 * i, bottom + 0.4 * j,
                left + 0.4 * i + 0.2, bottom + 0.4 * j + 0.2)


# ---------------------------------------------------------------- puc_cell
ISLAND_W = TAP_MARGIN + TAP + SD_TAP + LEAK_L + LOWER_DRAIN + ISLAND_MARGIN
ISLAND_Y = (CELL_H - ISLAND_H) / 2
UPPER_X = NWELL_OUT + DNW_INSIDE
LOWER_X = UPPER_X + ISLAND_W + 0.84
DNW_RIGHT = LOWER_X + ISLAND_W + DNW_INSIDE
NWELL_RIGHT = DNW_RIGHT + NWELL_OUT

# met1 tracks (bottom, top)
# WL and Y run low, away from the island on X, which they would kick
VDD_TRACK = (0.10, 0.38)
WL_TRACK = (0.53, 0.79)
Y_TRACK = (0.94, 1.18)
VDDR_TRACK = (1.33, 1.61)
X_TRACK = (2.69, 2.95)
VSS_TRACK = (3.36, 3.62)
VDDA_TRACK = (3.80, 4.10)
X_MCON = 2.82

STRIP_X = NWELL_RIGHT + 0.34
STRIP_Y = 1.95
LIMIT_Y = 0.55
LIMIT_END = STRIP_X + SD + LIMIT_L + SD_TAP
CELL_W = LIMIT_END + TAP + 0.35
Y_LEN = 0.6                         # lvtn of the pass gate 0.415 from the inverter (lvtn.3b)
BL_X = STRIP_X + SD + INVN_L + Y_LEN + PASS_L + 0.055 + 0.085
BL_Y = 2.2

# the column's dummy drain on BLR sits beside the pass gate, over the limit
DUMMY_X = STRIP_X + SD + INVN_L + Y_LEN + PASS_L + SD + 0.27 + TAP
BLR_X = DUMMY_X + SD_TAP + PASS_L + 0.055 + 0.085
STRAPS = {"VDD": 0.3, "VDDA": 1.1, "VSS": 0.6 + MIM_VDDA[0] + 0.28 + 1.2 + 0.38 + 1.2 + 0.5}


def leaker(cell, island_x, drain):
    """One leaker in its island; returns source, drain and gate li boxes."""
    x = island_x + TAP_MARGIN + TAP
    y = ISLAND_Y + (ISLAND_H - LEAK_W) / 2
    (source, drain_li), gates = mos(cell, x, y, LEAK_W, [(LEAK_L, drain)], lvt=True, tap=True)
    left, right = gates[0]
    pad_x = (left + right) / 2 - 0.085
    gate_contact(cell, pad_x, y + LEAK_W + 0.19)
    box(cell, "poly", left, y + LEAK_W, right, y + LEAK_W + 0.19)
    # gate to source and tap
    box(cell, "li", source[0], source[1], source[2], y + LEAK_W + 0.44)
    box(cell, "li", source[0], y + LEAK_W + 0.11, pad_x + 0.17, y + LEAK_W + 0.44)
    return source, drain_li, pad_x


def draw_puc_cell(library):
    cell = library.new_cell("puc_core")
    box(cell, "boundary", 0, 0, CELL_W, CELL_H)

    # wells: one deep n-well, n-well ring around two equal islands
    box(cell, "dnwell", NWELL_OUT, 0, DNW_RIGHT, CELL_H)
    top = ISLAND_Y + ISLAND_H
    box(cell, "nwell", 0, -NWELL_OUT, NWELL_RIGHT, ISLAND_Y)
    box(cell, "nwell", 0, top, NWELL_RIGHT, CELL_H + NWELL_OUT)
    box(cell, "nwell", 0, ISLAND_Y, UPPER_X, top)
    box(cell, "nwell", UPPER_X + ISLAND_W, ISLAND_Y, LOWER_X, top)
    box(cell, "nwell", LOWER_X + ISLAND_W, ISLAND_Y, NWELL_RIGHT, top)

    # rails
    for track in (VDD_TRACK, VDDR_TRACK, WL_TRACK, VSS_TRACK, VDDA_TRACK):
        box(cell, "met1", 0, track[0], CELL_W, track[1])

    # leakers, drawn alike
    up_source, up_drain, up_gate = leaker(cell, UPPER_X, SD)
    low_source, low_drain, low_gate = leaker(cell, LOWER_X, LOWER_DRAIN)
    box(cell, "li", up_gate, X_MCON - 0.1, up_gate + 0.17, X_MCON + 0.1)
    box(cell, "li", up_gate, up_source[3], up_gate + 0.17, X_MCON + 0.1)
    mcon(cell, up_gate + 0.085, X_MCON)
    box(cell, "li", up_drain[0], up_drain[1], up_drain[2], sum(VDDA_TRACK) / 2 + 0.1)
    mcon(cell, up_drain[0] + 0.085, sum(VDDA_TRACK) / 2)
    box(cell, "li", low_gate, low_source[3], low_gate + 0.17, sum(VSS_TRACK) / 2 + 0.1)
    mcon(cell, low_gate + 0.085, sum(VSS_TRACK) / 2)
    box(cell, "li", low_drain[0], low_drain[1], low_drain[2], X_MCON + 0.1)
    mcon(cell, low_drain[0] + 0.085, X_MCON)

    # inverter pfet below the gap between the islands
    gap_centre = UPPER_X + ISLAND_W + 0.42
    px = gap_centre - INVP_L / 2 - SD
    py = ISLAND_Y - 0.18 - INVP_W - 0.05
    (p_source, p_drain), p_gates = mos(cell, px, py, INVP_W, [(INVP_L, SD)], kind="p", lvt=True)
    left, right = p_gates[0]
    box(cell, "poly", left, py + INVP_W, right, X_MCON - 0.12)
    gate_contact(cell, gap_centre - 0.085, X_MCON - 0.085)
    mcon(cell, gap_centre, X_MCON)
    box(cell, "li", p_source[0], p_source[1], p_source[2], VDDR_TRACK[1] - 0.03)
    mcon(cell, p_source[0] + 0.085, sum(VDDR_TRACK) / 2)
    box(cell, "li", p_drain[0], min(p_drain[1], Y_TRACK[0] + 0.03), p_drain[2], p_drain[3])
    mcon(cell, p_drain[0] + 0.085, sum(Y_TRACK) / 2)

    # n-well tap on VDD
    box(cell, "tap", 1.0, 0.125, 1.6, 0.375)
    box(cell, "nsdm", 0.875, 0.0, 1.725, 0.5)
    box(cell, "licon", 1.215, 0.165, 1.385, 0.335)
    box(cell, "li", 1.1, 0.165, 1.5, 0.335)
    mcon(cell, 1.3, 0.25)

    # inverter nfet and pass gate on one diffusion, current limit below
    ny = STRIP_Y
    (n_limit, n_mid, n_drain), n_gates = mos(
        cell, STRIP_X, ny, INVN_W, [(INVN_L, Y_LEN), (PASS_L, SD)])
    left, right = n_gates[0]
    centre = (left + right) / 2
    box(cell, "poly", left, ny + INVN_W, right, ny + INVN_W + PAD_GAP)
    gate_contact(cell, centre - 0.085, ny + INVN_W + PAD_GAP)
    box(cell, "li", centre - 0.085, ny + INVN_W + PAD_GAP, centre + 0.085, X_MCON + 0.1)
    mcon(cell, centre, X_MCON)
    box(cell, "li", n_mid[0], Y_TRACK[0] + 0.03, n_mid[2], n_mid[3])
    mcon(cell, n_mid[0] + 0.085, sum(Y_TRACK) / 2)
    left, right = n_gates[1]
    box(cell, "lvtn", left - 0.18, ny - 0.18, right + 0.18, ny + PASS_W + 0.18)
    pad_x = right + 0.05
    box(cell, "poly", left, ny - 0.46, pad_x + 0.22, ny - 0.13)
    gate_contact(cell, pad_x, ny - 0.38)
    box(cell, "li", pad_x, WL_TRACK[0] + 0.03, pad_x + 0.17, ny - 0.13)
    mcon(cell, pad_x + 0.085, sum(WL_TRACK) / 2)
    mcon(cell, BL_X, BL_Y)
    box(cell, "met1", BL_X - 0.145, BL_Y - 0.165, BL_X + 0.145, BL_Y + 0.165)

    # limit: NL under the inverter's source, VSS and a butted tap at the far end
    (l_drain, l_source), l_gates = mos(cell, STRIP_X, LIMIT_Y, LIMIT_W, [(LIMIT_L, SD_TAP)])
    left, right = l_gates[0]
    centre_limit = (left + right) / 2
    box(cell, "poly", centre_limit - 0.2, LIMIT_Y - 0.44, centre_limit + 0.2, LIMIT_Y - 0.13)
    gate_contact(cell, centre_limit - 0.085, LIMIT_Y - 0.36)
    mcon(cell, centre_limit, sum(VDD_TRACK) / 2)
    box(cell, "li", l_drain[0], l_drain[1], l_drain[2], n_limit[3])
    box(cell, "tap", LIMIT_END, LIMIT_Y, LIMIT_END + TAP, LIMIT_Y + LIMIT_W)
    box(cell, "psdm", LIMIT_END, LIMIT_Y - 0.125, LIMIT_END + TAP + 0.125, LIMIT_Y + LIMIT_W + 0.125)
    tap_li = contact_column(cell, LIMIT_END + 0.11, LIMIT_Y, LIMIT_W)
    box(cell, "li", l_source[0], l_source[1], tap_li[2], l_source[3])
    box(cell, "li", tap_li[0], tap_li[1], tap_li[2], sum(VSS_TRACK) / 2 + 0.1)
    mcon(cell, tap_li[0] + 0.085, sum(VSS_TRACK) / 2)

    # local X and Y wires
    box(cell, "met1", up_gate + 0.085 - 0.145, X_TRACK[0], centre + 0.145, X_TRACK[1])
    box(cell, "met1", p_drain[0], Y_TRACK[0], n_mid[2] + 0.06, Y_TRACK[1])

    # MIMs: X on the top plates and a met4 bar, VDDA and VSS plates below
    bar = (X_MCON - 0.165, X_MCON + 0.165)
    vdda_x = 0.6
    vdda_y = (CELL_H - MIM_VDDA[1]) / 2
    x_pad = vdda_x + MIM_VDDA[0] + 0.28 + 1.2
    vss_x = x_pad + 0.38 + 1.2
    vss_y = bar[1] - MIM_VSS[1]
    mim(cell, vdda_x + 0.14, vdda_y, MIM_VDDA)
    mim(cell, vss_x + 0.14, vss_y, MIM_VSS)
    # The VDDA plate runs the full row height, so the plates of a column join
    # into one strip. A plate that stopped short would need 1.34 um to the next
    # row's capm (capm.11), which leaves no room for its via2.
    plate_via = vdda_y + MIM_VDDA[1] + 0.25
    box(cell, "met3", vdda_x, 0, vdda_x + MIM_VDDA[0] + 0.28, CELL_H)
    via2(cell, vdda_x + 0.5, plate_via)
    via1(cell, vdda_x + 0.5, sum(VDDA_TRACK) / 2)
    box(cell, "met2", vdda_x + 0.315, plate_via - 0.14, vdda_x + 0.685, sum(VDDA_TRACK) / 2 + 0.13)
    box(cell, "met3", vss_x, vss_y - 0.14, vss_x + MIM_VSS[0] + 0.28, VSS_TRACK[1])
    stack(cell, vss_x + 0.5, sum(VSS_TRACK) / 2, "met3")
    box(cell, "met3", x_pad, X_TRACK[0] - 0.2, x_pad + 0.38, X_TRACK[1] + 0.2)
    stack(cell, x_pad + 0.19, X_MCON, "met4")
    box(cell, "met4", vdda_x + 0.14, bar[0], vss_x + 0.14 + MIM_VSS[0], bar[1])

    # ports
    label(cell, "met1", "VDD", 0.2, sum(VDD_TRACK) / 2)
    label(cell, "met1", "VDDR", 0.2, sum(VDDR_TRACK) / 2)
    label(cell, "met1", "WL", 0.2, sum(WL_TRACK) / 2)
    label(cell, "met1", "VSS", 0.2, sum(VSS_TRACK) / 2)
    label(cell, "met1", "VDDA", 0.2, sum(VDDA_TRACK) / 2)
    label(cell, "met1", "BL", BL_X, BL_Y)
    label(cell, "met1", "X", x_pad + 0.19, X_MCON)
    return cell


# ---------------------------------------------------------------- ref_cell
# Sampling gate above a puc_cell instance
# XR keeps one free track from VREF and from VDDA, so it carries little
# more wire than X does
TG_Y = 5.66
TG_BELOW = ["VREF", "", "XR"]
TG_ABOVE = ["SMP", "SMPB"]
TG_P = [(0.42, ["VREF", ("SMPB", 0.35), "XR"])]
TG_N = [(0.42, ["XR", ("SMP", 0.15), "VREF"])]
TG_P_X = 6.58                       # riser clear of the VSS strap
TG_RAILS = {"VREF": TG_Y - 0.3, "SMP": TG_Y + 0.5 + PAD_GAP + PAD_TIER + 0.55,
            "SMPB": TG_Y + 0.5 + PAD_GAP + PAD_TIER + 0.55 + TRACK_PITCH}
REF_H = TG_RAILS["SMPB"] + 0.35


def draw_ref_cell(library, puc):
    cell = library.new_cell("ref_core")
    box(cell, "boundary", 0, 0, CELL_W, REF_H)
    cell.add(gdstk.Reference(puc))

    # pfet half in an n-well arm of the ring, nfet half in the substrate
    tracks = {}
    height = max(w for w, _ in TG_P + TG_N)
    p_end, pad_top = route_row(cell, TG_P_X, TG_Y, "p", TG_BELOW, TG_ABOVE, TG_P, tracks, height=height)
    box(cell, "nwell", TG_P_X - 0.3, CELL_H, p_end + 0.3, TG_Y + height + 0.18)
    box(cell, "lvtn", TG_P_X - 0.18, TG_Y - 0.18, p_end + 0.18, TG_Y + height + 0.18)
    riser = p_end + 0.3
    n_end, _ = route_row(cell, riser + 0.5, TG_Y, "n", TG_BELOW, TG_ABOVE, TG_N, tracks, height=height)

    # substrate tap down to the cell's VSS rail
    tap_li = tap_column(cell, n_end + 0.8, TG_Y + height - 0.42, "n")
    box(cell, "li", tap_li[0], VSS_TRACK[0] + 0.03, tap_li[2], tap_li[3])
    mcon(cell, tap_li[0] + 0.085, sum(VSS_TRACK) / 2)

    # rails, and XR down to the cell's X
    for (net, track_y), xs in tracks.items():
        if net == "XR":
            box(cell, "met1", min(xs) - 0.16, track_y - 0.13, max(xs) + 0.16, track_y + 0.13)
            via1(cell, riser, track_y)
            box(cell, "met2", riser - 0.1, X_MCON, riser + 0.1, track_y)
        else:
            box(cell, "met1", 0, track_y - 0.13, CELL_W, track_y + 0.13)
            label(cell, "met1", net, 0.2, track_y)
    via1(cell, riser, X_MCON)

    # ports of the cell below
    label(cell, "met1", "VDD", 0.2, sum(VDD_TRACK) / 2)
    label(cell, "met1", "VDDR", 0.2, sum(VDDR_TRACK) / 2)
    label(cell, "met1", "WL", 0.2, sum(WL_TRACK) / 2)
    label(cell, "met1", "VSS", 0.2, sum(VSS_TRACK) / 2)
    label(cell, "met1", "VDDA", 0.2, sum(VDDA_TRACK) / 2)
    label(cell, "met1", "BL", BL_X, BL_Y)
    label(cell, "met1", "XR", riser, X_MCON)
    return cell


# ---------------------------------------------------------------- precharge
PRE_H = 2.0
PRE_X, PRE_Y = 0.6, 0.55
PRE_DRAIN = PRE_X + SD_TAP + PRE_L + 0.055 + 0.085
PRE_DRAIN_Y = PRE_Y + PRE_W / 2
PRE_PCH = (PRE_Y + PRE_W + 0.2, PRE_Y + PRE_W + 0.46)


def draw_precharge(library):
    cell = library.new_cell("precharge")
    x, y = PRE_X, PRE_Y
    (source, drain), gates = mos(cell, x, y, PRE_W, [(PRE_L, SD)], tap=True)
    left, right = gates[0]
    width = x + SD_TAP + PRE_L + SD + 0.45
    box(cell, "boundary", 0, 0, width, PRE_H)
    pad_x = (left + right) / 2 - 0.085
    box(cell, "poly", left, y + PRE_W, right, y + PRE_W + 0.2)
    gate_contact(cell, pad_x, y + PRE_W + PAD_GAP)
    box(cell, "met1", 0, PRE_PCH[0], width, PRE_PCH[1])
    mcon(cell, pad_x + 0.085, sum(PRE_PCH) / 2)
    box(cell, "li", x - 0.28, 0.13, x - 0.11, source[3])
    box(cell, "met1", 0, 0.1, width, 0.38)
    mcon(cell, x - 0.195, 0.24)
    mcon(cell, drain[0] + 0.085, (drain[1] + drain[3]) / 2)
    box(cell, "met1", drain[0] - 0.06, drain[1], width - 0.05, drain[3])
    label(cell, "met1", "VSS", 0.2, 0.24)
    label(cell, "met1", "PCH", 0.2, sum(PRE_PCH) / 2)
    label(cell, "met1", "BL", drain[0] + 0.085, (drain[1] + drain[3]) / 2)
    return cell


# ---------------------------------------------------------------- sense_amp
# Each row is one or more diffusions. Contacts are routed down and gates up,
# each net to its own met1 track, and tracks of a net meet on its met2 column.
SA_W = CELL_W                       # n-wells of abutting columns merge
# VDD stands beside INP, and IDLE beside the latch, so that no switching
# column couples to one input or one latch side alone
SA_COLUMNS = {
    "OUTN": 0.4, "OUTP": 1.0, "IDLE": 1.6, "SAE": 2.2, "SAEB": 2.8, "SETB": 3.4,
    "CLRB": 4.0, "Q": 4.6, "VSS": STRAPS["VSS"], "TAIL": 6.2, "DP": 6.8, "DN": 7.4,
    "QB": 8.0, "VDD": 8.6, "INP": BL_X, "INN": BLR_X,
}
SA_PORTS = ("VDD", "VSS", "IDLE", "SAE", "INP", "INN", "Q")

# Input pair and latch in common centroid, with a dummy poly stripe at each
# end. The inner contact of each pair is twice as long, so both sides carry
# the same junction area. The pair lies under BL and BLR.
DUMMY = ("", 0)
LVT = "lvt"
SA_ROWS = [
    ("n", ["VSS", "SAEB", "SETB", "CLRB", "Q", "QB"],
          ["SAE", "OUTP", "OUTN", "SETB", "QB", "Q", "CLRB", "IDLE"], [
        (0.42, ["SAEB", ("SAE", 0.15), "VSS", ("SAE", 0.15), "SAEB"]),
        (0.42, ["SETB", ("OUTP", 0.15), "VSS", ("OUTN", 0.15), "CLRB"]),
        (0.84, ["Q", ("SETB", 0.15), "", ("QB", 0.15), "VSS", ("Q", 0.15), "", ("CLRB", 0.15), "QB"]),
        (0.42, ["VSS", ("IDLE", 0.15), "Q"]),
    ]),
    ("n", ["OUTP", "VSS", "OUTN", "DP", "DN"], ["OUTN", "OUTP", "SAEB"], [
        (LATCH_N_W, [DUMMY, "OUTP", ("OUTN", LATCH_N_L), "VSS", ("OUTP", LATCH_N_L), "OUTN*",
               ("OUTP", LATCH_N_L), "VSS", ("OUTN", LATCH_N_L), "OUTP", DUMMY]),
        (0.42, ["OUTP", ("SAEB", 0.15), "VSS", ("SAEB", 0.15), "OUTN"]),
        (0.42, ["DP", ("SAEB", 0.15), "VSS", ("SAEB", 0.15), "DN"]),
    ]),
    ("p", ["DP", "TAIL", "DN", "VDD"], ["INP", "INN", "SAEB"], [
        (2.0, ["VDD", ("SAEB", 0.15), "TAIL", ("SAEB", 0.15), "VDD"]),
        (PAIR_W, [DUMMY, "DP", ("INP", PAIR_L), "TAIL", ("INN", PAIR_L), "DN*",
                  ("INN", PAIR_L), "TAIL", ("INP", PAIR_L), "DP", DUMMY], LVT),
    ], 4.0),
    ("p", ["DP", "OUTP", "OUTN", "DN"], ["OUTN", "OUTP"], [
        (LATCH_P_W, [DUMMY, "DP", ("OUTN", LATCH_P_L), "OUTP"], LVT),
        (LATCH_P_W, ["OUTN", ("OUTP", LATCH_P_L), "DN*", ("OUTP", LATCH_P_L), "OUTN"], LVT),
        (LATCH_P_W, ["OUTP", ("OUTN", LATCH_P_L), "DP", DUMMY], LVT),
    ]),
    ("p", ["VDD", "SAEB", "SETB", "CLRB", "Q", "QB"],
          ["SAE", "OUTP", "OUTN", "SETB", "QB", "CLRB", "Q"], [
        (0.84, ["SAEB", ("SAE", 0.15), "VDD", ("SAE", 0.15), "SAEB"]),
        (0.84, ["SETB", ("OUTP", 0.15), "VDD", ("OUTN", 0.15), "CLRB"]),
        (0.84, ["VDD", ("SETB", 0.15), "Q", ("QB", 0.15), "VDD", ("CLRB", 0.15), "QB",
                ("Q", 0.15), "VDD"]),
    ]),
]


def fingers(cell, x, y, w, kind, items):
    """One diffusion from x, y; returns contact and gate connections."""
    position = x
    contacts, gates, stripes = [], [], []
    for item in items:
        if item == DUMMY:
            stripes.append(len(gates))
        elif isinstance(item, tuple):
            net, length = item
            gates.append((net, position, position + length))
            position += length
        elif item.endswith("*"):
            contacts.append((item[:-1], contact_column(cell, position + SD - 0.085, y, w)))
            position += 2 * SD
        elif item:
            contacts.append((item, contact_column(cell, position + 0.06, y, w)))
            position += SD
        else:
            position += 0.3
    box(cell, "diff", x, y, position, y + w)
    length = gates[0][2] - gates[0][1]
    for k in stripes:
        left = x - 0.075 - length if k == 0 else position + 0.075
        box(cell, "poly", left, y - 0.13, left + length, y + w + 0.13)
    pads = []
    for k, (net, left, right) in enumerate(gates):
        centre = (left + right) / 2
        pad_y = y + w + PAD_GAP + (k % 2) * PAD_TIER
        box(cell, "poly", left, y - 0.13, right, pad_y)
        box(cell, "licon", centre - 0.085, pad_y, centre + 0.085, pad_y + 0.17)
        box(cell, "poly", centre - 0.135, pad_y - 0.08, centre + 0.135, pad_y + 0.25)
        pads.append((net, (centre - 0.085, pad_y - 0.08, centre + 0.085, pad_y + 0.25)))
    return contacts, pads, position


def route_row(cell, x, y, kind, below, above, diffusions, tracks, spacing=0.8, height=None):
    """Diffusions of one row from x, contacts down and gates up to their tracks."""
    height = height or max(w for w, _, *_ in diffusions)
    start = x
    contacts, pads = [], []
    for w, items, *flags in diffusions:
        left = x
        c, p, x = fingers(cell, x, y + height - w, w, kind, items)
        if LVT in flags:
            box(cell, "lvtn", left - 0.18, y + height - w - 0.18, x + 0.18, y + height + 0.18)
        contacts += c
        pads += p
        x += spacing
    end = x - spacing
    box(cell, "nsdm" if kind == "n" else "psdm", start - 0.125, y - 0.125, end + 0.125, y + height + 0.125)
    pad_top = y + height + PAD_GAP + PAD_TIER + 0.25
    box(cell, "npc", start - 0.1, y + height + 0.09, end + 0.1, pad_top + 0.1)
    for net, li in contacts:
        track_y = y - 0.3 - TRACK_PITCH * below.index(net)
        box(cell, "li", li[0], track_y - 0.1, li[2], li[3])
        mcon(cell, li[0] + 0.085, track_y)
        tracks.setdefault((net, track_y), []).append(li[0] + 0.085)
    for net, li in pads:
        track_y = pad_top + 0.3 + TRACK_PITCH * above.index(net)
        box(cell, "li", li[0], li[1], li[2], track_y + 0.1)
        mcon(cell, li[0] + 0.085, track_y)
        tracks.setdefault((net, track_y), []).append(li[0] + 0.085)
    return end, pad_top


def tap_column(cell, x, y, kind):
    """Substrate or n-well tap, 0.41 um long, for a row's track below."""
    box(cell, "tap", x, y, x + 0.41, y + 0.42)
    box(cell, "psdm" if kind == "n" else "nsdm", x - 0.125, y - 0.125, x + 0.535, y + 0.545)
    return contact_column(cell, x + 0.12, y, 0.42)


def draw_sense_amp(library):
    cell = library.new_cell("sense_amp")
    tracks = {}
    tapped = set()
    y = 0.5
    nwell_bottom = None
    for kind, below, above, diffusions, *start in SA_ROWS:
        y += TRACK_PITCH * len(below) + 0.25
        if kind == "p" and nwell_bottom is None:
            nwell_bottom = y - TRACK_PITCH * len(below) - 0.6
        end, pad_top = route_row(cell, (start or [1.0])[0], y, kind, below, above, diffusions, tracks)
        if kind not in tapped:
            tapped.add(kind)
            rail = "VSS" if kind == "n" else "VDD"
            li = tap_column(cell, end + 0.8, y, kind)
            track_y = y - 0.3 - TRACK_PITCH * below.index(rail)
            box(cell, "li", li[0], track_y - 0.1, li[2], li[3])
            mcon(cell, li[0] + 0.085, track_y)
            tracks.setdefault((rail, track_y), []).append(li[0] + 0.085)
        y = pad_top + 0.3 + TRACK_PITCH * len(above) + 0.3
    top = y
    box(cell, "nwell", 0, nwell_bottom, SA_W, top)

    # tracks and met2 columns
    spans = {}
    for (net, track_y), xs in tracks.items():
        column = SA_COLUMNS[net]
        box(cell, "met1", min(xs + [column]) - 0.16, track_y - 0.13, max(xs + [column]) + 0.16, track_y + 0.13)
        via1(cell, column, track_y)
        low, high = spans.get(net, (track_y, track_y))
        spans[net] = (min(low, track_y), max(high, track_y))
    for net, (low, high) in spans.items():
        column = SA_COLUMNS[net]
        if net in SA_PORTS:
            high = top
        box(cell, "met2", column - 0.1, low - 0.13, column + 0.1, high + 0.13)
        if net in SA_PORTS:
            label(cell, "met2", net, column, high - 0.2)
    box(cell, "boundary", 0, 0, SA_W, top)
    return cell


# ---------------------------------------------------------------- column
COL_W = CELL_W
ROWS = 16
PRE_GAP = 2.6                       # precharges below the deep n-well
SA_GAP = 4.6                        # any other n-well to deep n-well (nwell.7)


def dummy_drain(cell, y):
    """Pass gate held off, its drain on BLR, in line with the cell's pass gate."""
    ny = y + 1.95
    (source, drain), gates = mos(cell, DUMMY_X, ny, PASS_W, [(PASS_L, SD)], lvt=True, tap=True)
    left, right = gates[0]
    centre = (left + right) / 2
    box(cell, "poly", left, ny + PASS_W, right, ny + PASS_W + 0.3)
    gate_contact(cell, centre - 0.085, ny + PASS_W + 0.25)
    tap_x = DUMMY_X - 0.28
    for x, bottom in ((tap_x + 0.085, source[1]), (centre, ny + PASS_W + 0.17)):
        box(cell, "li", x - 0.085, bottom, x + 0.085, y + sum(VSS_TRACK) / 2 + 0.1)
        mcon(cell, x, y + sum(VSS_TRACK) / 2)
    mcon(cell, BLR_X, y + BL_Y)
    box(cell, "met1", BLR_X - 0.145, y + BL_Y - 0.165, BLR_X + 0.145, y + BL_Y + 0.165)
    via1(cell, BLR_X, y + BL_Y)


def draw_column(library, puc, ref, pre, sense):
    cell = library.new_cell("column")
    sense_top = sense.bounding_box()[1][1]
    base = sense_top + SA_GAP + PRE_GAP
    top = base + ROWS * CELL_H + REF_H
    box(cell, "boundary", 0, 0, COL_W, top)

    # cells, and 15 dummy drains that match the reference cell's one on BLR
    for row in range(ROWS):
        y = base + row * CELL_H
        cell.add(gdstk.Reference(puc, (0, y)))
        if row < ROWS - 1:
            dummy_drain(cell, y)
        via1(cell, BL_X, y + BL_Y)
        via1(cell, STRAPS["VDD"], y + sum(VDD_TRACK) / 2)
        label(cell, "met1", f"WL{row}", 0.2, y + sum(WL_TRACK) / 2)
        label(cell, "met1", f"VDDR{row}", 0.2, y + sum(VDDR_TRACK) / 2)

    # reference row, its bitline pad carried over to BLR
    y = base + ROWS * CELL_H
    cell.add(gdstk.Reference(ref, (0, y)))
    via1(cell, STRAPS["VDD"], y + sum(VDD_TRACK) / 2)
    box(cell, "met1", BL_X - 0.145, y + BL_Y - 0.165, BLR_X + 0.145, y + BL_Y + 0.165)
    via1(cell, BLR_X, y + BL_Y)
    label(cell, "met1", "WLR", 0.2, y + sum(WL_TRACK) / 2)
    label(cell, "met1", "VDDRF", 0.2, y + sum(VDDR_TRACK) / 2)
    for net, rail_y in TG_RAILS.items():
        label(cell, "met1", net, 0.2, y + rail_y)

    # bitline pair and supply straps
    strap_top = base + ROWS * CELL_H + CELL_H
    pre_y = base - PRE_GAP
    for x in (BL_X, BLR_X):
        box(cell, "met2", x - 0.1, sense_top - 0.3, x + 0.1, strap_top)
    for name, x in STRAPS.items():
        bottom = sense_top - 0.3 if name == "VSS" else base
        box(cell, "met2", x - 0.2, bottom, x + 0.2, strap_top)
        label(cell, "met2", name, x, base + 0.5 * CELL_H)

    # precharges, the one on BLR mirrored
    cell.add(gdstk.Reference(pre, (BL_X - PRE_DRAIN, pre_y)))
    cell.add(gdstk.Reference(pre, (BLR_X + PRE_DRAIN, pre_y), rotation=3.141592653589793,
                             x_reflection=True))
    via1(cell, BL_X, pre_y + PRE_DRAIN_Y)
    via1(cell, BLR_X, pre_y + PRE_DRAIN_Y)
    box(cell, "met1", STRAPS["VSS"] - 0.2, pre_y + 0.1, COL_W, pre_y + 0.38)
    via1(cell, STRAPS["VSS"], pre_y + 0.24)
    box(cell, "met1", BL_X - PRE_DRAIN, pre_y + PRE_PCH[0], COL_W, pre_y + PRE_PCH[1])
    label(cell, "met1", "PCH", COL_W - 0.2, pre_y + sum(PRE_PCH) / 2)

    # sense amplifier below, on VDDP
    cell.add(gdstk.Reference(sense))
    for net, name in (("VDD", "VDDP"), ("IDLE", "IDLE"), ("SAE", "SAE"), ("Q", "Q")):
        label(cell, "met2", name, SA_COLUMNS[net], sense_top - 0.4)
    return cell


# ---------------------------------------------------------------- output
def junction_figures():
    """Island, and the deep n-well's share of one row in the column."""
    island = (ISLAND_W * ISLAND_H, 2 * (ISLAND_W + ISLAND_H))
    width = DNW_RIGHT - NWELL_OUT
    height = (ROWS + 1) * CELL_H
    well = (width * CELL_H, 2 * (width + height) / (ROWS + 1))
    return island, well


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    library = gdstk.Library("phekey", unit=1e-6, precision=1e-9)
    puc = draw_puc_cell(library)
    cells = {"puc_core": puc, "ref_core": draw_ref_cell(library, puc),
             "precharge": draw_precharge(library)}
    cells["sense_amp"] = draw_sense_amp(library)
    cells["column"] = draw_column(library, puc, cells["ref_core"], cells["precharge"],
                                  cells["sense_amp"])
    for name, cell in cells.items():
        single = gdstk.Library("phekey", unit=1e-6, precision=1e-9)
        single.add(cell, *cell.dependencies(True))
        single.write_gds(os.path.join(folder, name + ".gds"))
    (area, perimeter), (well_area, well_perimeter) = junction_figures()
    print(f"island    {ISLAND_W:.3f} x {ISLAND_H:.3f} um  area {area:.4f} um2  perimeter {perimeter:.3f} um")
    print(f"deep n-well per row  area {well_area:.4f} um2  perimeter {well_perimeter:.3f} um")
    print(f"puc_core  {CELL_W:.3f} x {CELL_H:.3f} um")
    column = cells["column"].bounding_box()
    print(f"column    {COL_W:.3f} x {column[1][1]:.3f} um")


if __name__ == "__main__":
    main()
