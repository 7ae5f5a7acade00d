#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# generate.py  writes the benches' repeated-instance fixtures         #
# ------------------------------------------------------------------ #
"""Usage: generate.py [--check]. Writes the fixture files that the
decks include; --check fails when a committed one differs."""

import pathlib
import sys

BENCHES = pathlib.Path(__file__).resolve().parent
GROUPS = 16
CELLS = 16
ROWS = 16
COLUMNS = 16

BANNER = """\
* ------------------------------------------------------------------ *
* {name:<66s} *
* ------------------------------------------------------------------ *
* Written by benches/generate.py; edit the generator, not this file.
"""


def banner(name, description):
    return BANNER.format(name=f"{name}  {description}").rstrip("\n")


# ---------------------------------------------------------------- cells256

def cells256():
    """256 loose cells in 16 groups, each node X held to the node
    'start' through v(hctl) siemens while hctl is up, and fed by a
    current source that the sample bench sets while it solves."""
    lines = [banner("cells256.spice", "256-cell sample with its start hold"), ""]
    lines.append("* ---------------------------------------------------------- group")
    lines.append(".subckt sample16 vdd vdda vddr vss wl bl")
    for cell in range(CELLS):
        lines.append(f"x{cell:<3d} vdd vdda vddr vss wl bl puc_cell")
    lines.append(".ends sample16")
    lines.append("")
    lines.append("* ---------------------------------------------------------- sample")
    for group in range(GROUPS):
        lines.append(f"xg{group:<3d} vdd vdda vddr vss wl bl sample16")
    lines.append("")
    lines.append("* ---------------------------------------------------------- start hold")
    lines.append("* A bench-only conductance of v(hctl) siemens from each X to 'start'.")
    for group in range(GROUPS):
        for cell in range(CELLS):
            node = f"xg{group}.x{cell}.x"
            lines.append(f"bh{group}_{cell} start {node} i = v(hctl) * (v(start) - v({node}))")
    lines.append("")
    lines.append("* ---------------------------------------------------------- solve injections")
    lines.append("* Bench-only currents into each X, zero except while the sample bench")
    lines.append("* solves each equilibrium through the hold.")
    for group in range(GROUPS):
        for cell in range(CELLS):
            lines.append(f"in{group}_{cell} 0 xg{group}.x{cell}.x dc 0")
    lines.append("")
    return "\n".join(lines)


# ---------------------------------------------------------------- array holds

def array_holds():
    """Two bench-only holds on each X of the 16 x 16 array: v(sctl)
    siemens to the common node 'start', and v(hctl) siemens to the cell's
    own target, a Norton source that the deck alters."""
    lines = [banner("array_holds.spice", "start and target holds of the array"), ""]
    lines.append("* ---------------------------------------------------------- targets")
    lines.append("* Each target is a current into 1 ohm, so that alter sets its level.")
    for column in range(COLUMNS):
        for row in range(ROWS):
            name = f"{column}_{row}"
            lines.append(f"it{name} 0 t{name} 0")
            lines.append(f"rt{name} t{name} 0 1")
    lines.append("")
    lines.append("* ---------------------------------------------------------- start holds")
    for column in range(COLUMNS):
        for row in range(ROWS):
            node = f"xarr.xcol{column}.xcell{row}.x"
            lines.append(f"bs{column}_{row} start {node} i = v(sctl) * (v(start) - v({node}))")
    lines.append("")
    lines.append("* ---------------------------------------------------------- target holds")
    for column in range(COLUMNS):
        for row in range(ROWS):
            name = f"{column}_{row}"
            node = f"xarr.xcol{column}.xcell{row}.x"
            lines.append(f"bh{name} t{name} {node} i = v(hctl) * (v(t{name}) - v({node}))")
    lines.append("")
    return "\n".join(lines)


# ---------------------------------------------------------------- read rows

PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
WAKE_CYCLES = 4
CLOCK_TO_Q_NS = 0.3
EDGE_NS = 0.1


def read_cycle(row):
    """Index of the rising edge that starts the read cycle of a row."""
    return WAKE_CYCLES + 2 * row


def rising_edge_ns(cycle):
    return FIRST_EDGE_NS + PERIOD_NS * cycle


def pulse_train(windows, level="1.8/100"):
    """PWL points of a Norton source high over each (start, end) in ns."""
    points = ["0 0"]
    for start, end in windows:
        points.append(f"{start:.2f}n 0 {start + EDGE_NS:.2f}n {{{level}}}")
        points.append(f"{end:.2f}n {{{level}}} {end + EDGE_NS:.2f}n 0")
    lines = []
    for index in range(0, len(points), 4):
        lines.append("+ " + " ".join(points[index:index + 4]))
    return lines


def read_rows():
    """The read controls of all 16 rows in turn, every other cycle after
    the wake-up, as the sequencer's flops and kit buffers drive them."""
    lines = [banner("read_rows.spice", "read controls for 16 rows in turn"), ""]
    lines.append("* Ideal 1.8 V steps into 100 ohm, then kit buffers on the bench's vdd,")
    lines.append("* as the sequencer drives the array. ROW, ROWREF and READ change")
    lines.append(f"* {CLOCK_TO_Q_NS} ns after falling edges, ROWPWR and ROWPWRREF after rising ones.")
    lines.append(f"* Row r is read in the cycle that starts at {FIRST_EDGE_NS:g} + "
                 f"{PERIOD_NS:g} * ({WAKE_CYCLES} + 2r) ns;")
    lines.append("* the shift register would load its Q at the next rising edge.")
    lines.append("")
    lines.append("* ---------------------------------------------------------- clock and wake-up")
    lines.append(f"iclk_s 0 clk_s pulse(0 {{1.8/100}} {FIRST_EDGE_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
                 f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)")
    lines.append("rclk_s clk_s 0 100")
    lines.append("xbuf_clk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_8")
    lines.append("ienr_s 0 enr_s pwl(0 0 10n 0 10.1n {1.8/100})")
    lines.append("renr_s enr_s 0 100")
    lines.append("xbuf_enr enr_s 0 0 vdd vdd en_read sky130_fd_sc_hd__buf_2")
    lines.append("")
    read_windows, power_windows = [], []
    for row in range(ROWS):
        edge = rising_edge_ns(read_cycle(row))
        read_windows.append((edge - PERIOD_NS / 2 + CLOCK_TO_Q_NS, edge + PERIOD_NS / 2 + CLOCK_TO_Q_NS))
        power_windows.append((edge + CLOCK_TO_Q_NS, edge + PERIOD_NS + CLOCK_TO_Q_NS))
    shared = (("read", read_windows), ("rowref", read_windows), ("rowpwrref", power_windows))
    lines.append("* ---------------------------------------------------------- shared controls")
    for name, windows in shared:
        lines.append(f"i{name}_s 0 {name}_s pwl(")
        lines.extend(pulse_train(windows))
        lines.append("+ )")
        lines.append(f"r{name}_s {name}_s 0 100")
        lines.append(f"xbuf_{name} {name}_s 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines.append("")
    lines.append("* ---------------------------------------------------------- rows")
    for row in range(ROWS):
        for name, windows in ((f"row{row}", read_windows), (f"rowpwr{row}", power_windows)):
            lines.append(f"i{name}_s 0 {name}_s pwl(")
            lines.extend(pulse_train([windows[row]]))
            lines.append("+ )")
            lines.append(f"r{name}_s {name}_s 0 100")
            lines.append(f"xbuf_{name} {name}_s 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines.append("")
    return "\n".join(lines)


FILES = {
    "cells256.spice": cells256,
    "array_holds.spice": array_holds,
    "read_rows.spice": read_rows,
}


def main(argv):
    check = "--check" in argv[1:]
    stale = []
    for name, build in FILES.items():
        path = BENCHES / name
        text = build()
        if check:
            if not path.exists() or path.read_text() != text:
                stale.append(name)
        else:
            path.write_text(text)
    if stale:
        print(f"generate.py: out of date: {' '.join(stale)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
