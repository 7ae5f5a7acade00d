#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# make_read_timing.py  writes the read timing testbench               #
# ------------------------------------------------------------------ #

import argparse
import sys
from pathlib import Path

from kit_devices import REPLICA_CX_FF, copy_device, device_lines

BENCHES = Path(__file__).resolve().parent
OUTPUT = BENCHES / "read_timing.sp"

ROWS = 16
COLUMNS = 16
PERIOD_NS = 20.0
FLOP_NS = 0.3
EDGE_NS = 0.1
WAKE_CYCLES = 5
STOP_NS = 181.0
LOAD_COPIES = COLUMNS - 1

# Rows read, each with the level that its cells' inputs are clamped to.
# Row 0 at VSS draws the most from its supply, row 1 at VDD the least.
READS = ((0, "low"), (1, "high"))

BLOCKS = ("puc_cell", "ref_cell", "precharge", "sense_amp", "read_power", "read_ctrl", "row_driver")
WAVES = ("clk", "en_read", "vdd", "vddp", "idle", "sae", "wlr", "vddrf") + tuple(
    f"{kind}{row}" for row, _ in READS for kind in ("wl", "vddr"))

GEOMETRY = {
    0.42: "ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
    1.0:  "ad=0.29 as=0.29 pd=2.58 ps=2.58",
}


def read_cycle(index):
    """Cycle whose rising edge powers the index-th read row, two cycles apart."""
    return WAKE_CYCLES + 1 + 2 * index


def edge_ns(cycle):
    return cycle * PERIOD_NS


def pwl(windows):
    """Unit pulses (supply/100 A into 100 ohm) over (start, stop) ns."""
    points = ["0 0"]
    for start, stop in windows:
        points += [f"{start:.2f}n 0", f"{start + EDGE_NS:.2f}n {{supply/100}}",
                   f"{stop:.2f}n {{supply/100}}", f"{stop + EDGE_NS:.2f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def driven(name, wave, buffer="sky130_fd_sc_hd__buf_2"):
    return [f"i{name:<13} 0 {name}_s {wave}",
            f"r{name:<13} {name}_s 0 100",
            f"xbuf{name:<10} {name}_s 0 0 vddd vddd {name} {buffer}"]


def deck():
    out = []
    add = out.append
    row_windows = {row: [] for row in range(ROWS)}
    power_windows = {row: [] for row in range(ROWS)}
    for index, (row, _) in enumerate(READS):
        rise = edge_ns(read_cycle(index))
        row_windows[row].append((rise - PERIOD_NS / 2 + FLOP_NS, rise + PERIOD_NS / 2 + FLOP_NS))
        power_windows[row].append((rise + FLOP_NS, rise + PERIOD_NS + FLOP_NS))
    every_row = sorted(w for windows in row_windows.values() for w in windows)
    every_power = sorted(w for windows in power_windows.values() for w in windows)
    enable_ns = PERIOD_NS + FLOP_NS

    add("* read_timing: read periphery timing and row supply droop over two reads")
    add("")
    add("* ------------------------------------------------------------------ *")
    add("* read_timing.sp  word line, sense enable and supplies at 50 MHz     *")
    add("* ------------------------------------------------------------------ *")
    add("")
    add("* Written by benches/make_read_timing.py, which holds the repeated")
    add("* instances and the timing; edit the generator, not this file.")
    add("")
    add("* trtol of 1: at the default of 7 the steps across the word-line edges")
    add("* grew to the step limit, and the rise read 0.38 ns against 0.23 ns")
    add("* at steps of 20 ps.")
    add(".option gmin=1e-19 abstol=1e-19 trtol=1 klu")
    add(".param supply={vdd}")
    add("")
    add(".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    for block in BLOCKS:
        add(f".include $ROOT/design/{block}.spice")

    add("")
    add("* ---------------------------------------------------------- supplies")
    add("* Norton supplies: a voltage source's branch current near zero cannot")
    add("* converge to the cells' 1e-19 A tolerance.")
    add("idd         0 vdd {supply/0.1}")
    add("rdd         vdd 0 0.1")
    add("idigital    0 vddd {supply/0.1}")
    add("rdigital    vddd 0 0.1")
    add("")
    add("* VREF from a mid-supply source through 1 kohm, with 1 pF to VSS")
    add("iref        0 vref {supply/2/1k}")
    add("rref        vref 0 1k")
    add("cref        vref 0 1p")

    add("")
    add("* ---------------------------------------------------------- sequencer side")
    add("* The sequencer's outputs as sources of 100 ohm with 100 ps edges,")
    add(f"* {FLOP_NS} ns after their clock edge, each through a kit buffer. EN_READ")
    add("* rises at the first edge, ROW, ROWREF and READ change on falling")
    add("* edges, ROWPWR and ROWPWRREF on rising edges. EN_ARRAY stays high,")
    add("* and one buffer holds the inputs of the unselected rows low.")
    add(f"iclk        0 clk_s pulse(0 {{supply/100}} {PERIOD_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
        f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)")
    add("rclk        clk_s 0 100")
    add("xbufclk     clk_s 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4")
    out.extend(driven("en_read", f"pwl(0 0 {enable_ns:g}n 0 {enable_ns + EDGE_NS:g}n {{supply/100}})"))
    out.extend(driven("en_array", "{supply/100}"))
    out.extend(driven("read", pwl(every_row)))
    out.extend(driven("rowref", pwl(every_row)))
    out.extend(driven("rowpwrref", pwl(every_power)))
    for row in range(ROWS):
        if row_windows[row]:
            out.extend(driven(f"row{row}", pwl(row_windows[row])))
            out.extend(driven(f"rowpwr{row}", pwl(power_windows[row])))
    add("rlow        low_s 0 100")
    add("xbufidle    low_s 0 0 vddd vddd rowidle sky130_fd_sc_hd__buf_2")

    add("")
    add("* ---------------------------------------------------------- read periphery")
    add("xpower      vdd 0 en_read vddp idle read_power")
    add("xctrl       vdd vddp 0 en_array en_read idle clk read pch sae smp smpb wlpulse read_ctrl")
    for row in range(ROWS):
        inputs = f"row{row} rowpwr{row}" if row_windows[row] else "rowidle rowidle"
        add(f"xrow{row:<7} vddp 0 idle wlpulse {inputs} wl{row} vddr{row} row_driver")
    add("xrowref     vddp 0 idle wlpulse rowref rowpwrref wlr vddrf row_driver")

    add("")
    add("* ---------------------------------------------------------- column 0")
    add("* One column as the array has it, less the cells of the rows that are")
    add("* not read, whose pass gates stay on BL as unselected drains.")
    unselected = ROWS - len(READS)
    for row, _ in READS:
        add(f"xcell{row:<7} vdd vdd vddr{row} 0 wl{row} bl puc_cell")
    add("xref        vdd vdd vddrf 0 wlr smp smpb vref blr ref_cell")
    add("xunsel      bl 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15")
    add(f"+ {GEOMETRY[0.42]} nf=1 m={unselected}")
    add("xdummy      blr 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15")
    add(f"+ {GEOMETRY[0.42]} nf=1 m={ROWS - 1}")
    add("xpreb       0 bl pch precharge")
    add("xprer       0 blr pch precharge")
    add("xsense      vddp 0 idle sae bl blr q sense_amp")
    add("xqload      q 0 0 vddd vddd qload sky130_fd_sc_hd__buf_1")
    add("cbl         bl 0 19f")
    add("cblr        blr 0 19f")
    add("cpair       bl blr 5f")

    add("")
    add("* Each read cell's X is clamped to its rail by a kit device of about")
    add("* 2 kohm, which the power-up kick of a few fF cannot move.")
    for row, level in READS:
        if level == "low":
            add(f"xclamp{row:<6} xcell{row}.x vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15")
        else:
            add(f"xclamp{row:<6} xcell{row}.x 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15")
        add(f"+ {GEOMETRY[1.0]} nf=1")

    add("")
    add("* ---------------------------------------------------------- other 15 columns")
    add(f"* Copies of the drawn devices, {LOAD_COPIES} wide, on lumped bitlines. Their")
    add("* inputs sit on the rail of their row, and the replicas' middle nodes")
    add("* carry 15 times the capacitance of XR.")
    cell = device_lines("puc_cell")
    reference = device_lines("ref_cell")
    amplifier = device_lines("sense_amp")
    precharge = device_lines("precharge")
    for row, level in READS:
        nets = {"X": "0" if level == "low" else "vdd", "VDDR": f"vddr{row}", "WL": f"wl{row}",
                "Y": f"yload{row}", "NL": f"nload{row}", "BL": "blload", "VDD": "vdd", "VSS": "0"}
        for name in ("xinvp", "xinvn", "xlimit", "xpass"):
            out.extend(copy_device(cell[name], f"{name}{row}", nets, LOAD_COPIES, width=11))
    nets = {"XR": "xrload", "VDDR": "vddrf", "WL": "wlr", "Y": "yrload", "NL": "nrload", "BL": "blrload",
            "SMP": "smp", "SMPB": "smpb", "VREF": "vref", "VDD": "vdd", "VSS": "0"}
    for name in ("xinvp", "xinvn", "xlimit", "xpass", "xsmpn", "xsmpp"):
        out.extend(copy_device(reference[name], f"{name}ref", nets, LOAD_COPIES, width=11))
    add(f"cxrload     xrload 0 {LOAD_COPIES * REPLICA_CX_FF:g}f")
    add("xunselload  blload 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15")
    add(f"+ {GEOMETRY[0.42]} nf=1 m={LOAD_COPIES * unselected}")
    add("xdummyload  blrload 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15")
    add(f"+ {GEOMETRY[0.42]} nf=1 m={LOAD_COPIES * (ROWS - 1)}")
    for node in ("blload", "blrload"):
        out.extend(copy_device(precharge["xpre"], f"xpre{node}", {"BL": node, "PCH": "pch", "VSS": "0"},
                               LOAD_COPIES, width=11))
        add(f"c{node:<10} {node} 0 {LOAD_COPIES * 19:g}f")
    add(f"cpairload   blload blrload {LOAD_COPIES * 5:g}f")
    add("* the amplifiers' enable inverters on SAE, each with about 12 fF of")
    add("* tail and reset gates")
    nets = {"SAE": "sae", "SAEB": "saebload", "VDD": "vddp", "VSS": "0"}
    for name in ("xsaebp", "xsaebn"):
        out.extend(copy_device(amplifier[name], f"{name}load", nets, LOAD_COPIES, width=11))
    add(f"csaebload   saebload 0 {LOAD_COPIES * 12:g}f")

    add("")
    add("* ---------------------------------------------------------- wire loads")
    add("* Row and control wires across 16 column pitches of about 8 um at")
    add("* 0.2 fF/um. WLPULSE runs about 150 um along the 17 row drivers.")
    for row in range(ROWS):
        add(f"cwl{row:<8} wl{row} 0 26f")
        add(f"cvddr{row:<6} vddr{row} 0 26f")
    for net in ("wlr", "vddrf", "pch", "sae", "smp", "smpb", "vref"):
        add(f"c{net:<10} {net} 0 26f")
    add("cwlpulse    wlpulse 0 30f")

    add("")
    add("* ---------------------------------------------------------- records")
    add(".control")
    add("set num_threads=1")
    add("set wr_singlescale")
    add("set wr_vecnames")
    waves = " ".join(f"v({name})" for name in WAVES)
    add(f"save {waves}")
    add(f"tran 10p {STOP_NS:g}n 0 100p")
    add("shell rm -f read_timing.txt read_timing_waves.txt")
    add(f"echo \"enable {enable_ns:g}e-9\" >> read_timing.txt")
    add(f"echo \"wake_end {edge_ns(read_cycle(0)) - PERIOD_NS / 2:g}e-9\" >> read_timing.txt")
    for index, (row, level) in enumerate(READS):
        add(f"echo \"read {index} {row} {level} {edge_ns(read_cycle(index)):g}e-9\" >> read_timing.txt")
    add(f"wrdata read_timing_waves.txt {waves}")
    add("rusage time")
    add(".endc")
    add("")
    add(".end")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write benches/read_timing.sp")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--check", action="store_true", help="fail when the committed deck differs")
    arguments = parser.parse_args(argv)
    text = deck()
    if arguments.check:
        if not arguments.output.is_file() or arguments.output.read_text() != text:
            print(f"{arguments.output} differs from its generator", file=sys.stderr)
            return 1
        return 0
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
