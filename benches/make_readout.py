#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# make_readout.py  Writes the readout testbench, benches/readout.sp  #
# ------------------------------------------------------------------ #

import argparse
from pathlib import Path

from kit_devices import REPLICA_CX_FF, copy_device, device_lines

ROWS = 16
COLUMNS = 16
PERIOD_NS = 20.0
FLOP_NS = 0.3
WAKE_CYCLES = 5
EDGE_NS = 0.1

# Levels of X for the pattern, as offsets from VDD/2 in volts, or the rails.
# The complement pass uses VDD - X. Cells at +-20 mV are printed, not judged.
LOW, HIGH = "low", "high"
PATTERN = (HIGH, -0.1, 0.1, HIGH, -0.1, LOW, 0.02, 0.1,
           LOW, -0.1, 0.1, HIGH, -0.02, -0.1, 0.1, LOW)

BLOCKS = ("puc_cell", "ref_cell", "precharge", "sense_amp", "column",
          "read_power", "row_driver", "read_ctrl")


LOAD_COPIES = COLUMNS - 1


def level(entry, complement):
    """Expression for X and the bit it must read as."""
    if entry in (LOW, HIGH):
        high = (entry == HIGH) != complement
        return ("{supply}" if high else "0"), int(high)
    offset = -entry if complement else entry
    return f"{{supply/2{offset:+.3f}}}", int(offset > 0)


def read_cycle(pass_index, row):
    """Cycle whose rising edge powers the row; every row takes two cycles."""
    return WAKE_CYCLES + 2 * (pass_index * ROWS + row) + 1


def norton(name, node, wave, resistance=100):
    return [f"i{name:<10} 0 {node} {wave}", f"r{name:<10} {node} 0 {resistance}"]


def pwl_pulses(windows):
    """PWL of unit pulses (supply/100 A into 100 ohm) over (start, stop) ns."""
    points = ["0 0"]
    for start, stop in windows:
        points += [f"{start:.2f}n 0", f"{start + EDGE_NS:.2f}n {{supply/100}}",
                   f"{stop:.2f}n {{supply/100}}", f"{stop + EDGE_NS:.2f}n 0"]
    lines, line = [], "pwl("
    for point in points:
        if len(line) + len(point) > 70:
            lines.append(line)
            line = "+ "
        line += point + " "
    lines.append(line.rstrip() + ")")
    return lines


def deck():
    out = []
    add = out.append
    reads = [(p, r, read_cycle(p, r)) for p in range(2) for r in range(ROWS)]
    stop_ns = (reads[-1][2] + 1) * PERIOD_NS + 2

    add("* readout: one column read at 50 MHz, a pattern and its complement")
    add("")
    add("* ------------------------------------------------------------------ *")
    add("* readout.sp  column read at 50 MHz with its row loads                *")
    add("* ------------------------------------------------------------------ *")
    add("")
    add("* Written by benches/make_readout.py, which holds the pattern and timing.")
    add("")
    add(".option gmin=1e-19 abstol=1e-19")
    add("* KLU: the default sparse solver spent most of the run factoring")
    add(".option klu")
    add(".param supply={vdd}")
    add("")
    add(".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    for block in BLOCKS:
        add(f".include $ROOT/design/{block}.spice")

    add("")
    add("* ---------------------------------------------------------- supplies")
    add("* Norton supplies: a voltage source's branch current near zero cannot")
    add("* converge to the cells' 1e-19 A tolerance.")
    add("idd        0 vdd {supply/0.1}")
    add("rdd        vdd 0 0.1")
    add("idigital   0 vddd {supply/0.1}")
    add("rdigital   vddd 0 0.1")
    add("")
    add("* VREF from a mid-supply source through 1 kohm, with 1 pF to VSS")
    add("iref       0 vref {supply/2/1k}")
    add("rref       vref 0 1k")
    add("cref       vref 0 1p")
    add("")
    add("* bias of the load cells' X, the worst case for the row supplies")
    add("ibias      0 xbias {supply/2/10}")
    add("rbias      xbias 0 10")

    add("")
    add("* ---------------------------------------------------------- sequencer side")
    add("* The sequencer's outputs as sources of 100 ohm with 100 ps edges,")
    add(f"* {FLOP_NS} ns after their clock edge, each through a kit buffer. ROW,")
    add("* ROWREF and READ change on falling edges, ROWPWR and ROWPWRREF on")
    add("* rising edges.")
    add(f"iclk       0 clk_s pulse(0 {{supply/100}} {PERIOD_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
        f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)")
    add("rclk       clk_s 0 100")
    add("xbufclk    clk_s 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4")
    add(f"ienread    0 enread_s pwl(0 0 {PERIOD_NS + FLOP_NS:g}n 0 {PERIOD_NS + FLOP_NS + EDGE_NS:g}n {{supply/100}})")
    add("renread    enread_s 0 100")
    add("xbufen     enread_s 0 0 vddd vddd en_read sky130_fd_sc_hd__buf_2")

    row_windows = {r: [] for r in range(ROWS)}
    power_windows = {r: [] for r in range(ROWS)}
    for _, row, cycle in reads:
        rise = cycle * PERIOD_NS
        row_windows[row].append((rise - PERIOD_NS / 2 + FLOP_NS, rise + PERIOD_NS / 2 + FLOP_NS))
        power_windows[row].append((rise + FLOP_NS, rise + PERIOD_NS + FLOP_NS))
    all_rows = sorted(w for r in range(ROWS) for w in row_windows[r])
    all_power = sorted(w for r in range(ROWS) for w in power_windows[r])
    for name, windows in (("read", all_rows), ("rowref", all_rows), ("rowpwrref", all_power)):
        wave = pwl_pulses(windows)
        add(f"i{name:<10} 0 {name}_s " + wave[0])
        out.extend(wave[1:])
        add(f"r{name:<10} {name}_s 0 100")
        add(f"xbuf{name:<7} {name}_s 0 0 vddd vddd {name} sky130_fd_sc_hd__buf_2")
    for row in range(ROWS):
        for name, windows in ((f"row{row}", row_windows[row]), (f"rowpwr{row}", power_windows[row])):
            wave = pwl_pulses(windows)
            add(f"i{name:<10} 0 {name}_s " + wave[0])
            out.extend(wave[1:])
            add(f"r{name:<10} {name}_s 0 100")
            add(f"xbuf{name:<7} {name}_s 0 0 vddd vddd {name} sky130_fd_sc_hd__buf_2")

    add("")
    add("* ---------------------------------------------------------- read periphery")
    add("xpower     vdd 0 en_read vddp idle read_power")
    add("xctrl      vdd vddp 0 vdd en_read idle clk read pch sae smp smpb wlpulse read_ctrl")
    for row in range(ROWS):
        add(f"xrow{row:<6} vddp 0 idle wlpulse row{row} rowpwr{row} wl{row} vddr{row} row_driver")
    add("xrowref    vddp 0 idle wlpulse rowref rowpwrref wlr vddrf row_driver")

    add("")
    add("* ---------------------------------------------------------- column")
    vddr = " ".join(f"vddr{r}" for r in range(ROWS))
    wl = " ".join(f"wl{r}" for r in range(ROWS))
    add("xcol       vdd vdd vddp idle")
    add(f"+ {vddr}")
    add("+ vddrf 0")
    add(f"+ {wl}")
    add("+ wlr pch sae smp smpb vref q column")
    add("")
    add("* the sequencer's flop on Q")
    add("xqload     q 0 0 vddd vddd qload sky130_fd_sc_hd__buf_1")

    add("")
    add("* ---------------------------------------------------------- other 15 columns")
    add("* Copies of the drawn devices, 15 wide, that load the shared nets. The")
    add("* cell inverters of each row have their input at VDD/2, where they draw")
    add("* their largest current, and drive 15 bitlines lumped in one node.")
    cell = device_lines("puc_cell")
    reference = device_lines("ref_cell")
    amplifier = device_lines("sense_amp")
    precharge = device_lines("precharge")
    for row in range(ROWS):
        nets = {"X": "xbias", "VDDR": f"vddr{row}", "WL": f"wl{row}", "Y": f"yload{row}",
                "NL": f"nload{row}", "BL": "blload", "VDD": "vdd", "VSS": "0"}
        for name in ("xinvp", "xinvn", "xlimit", "xpass"):
            out.extend(copy_device(cell[name], f"{name}{row}", nets, LOAD_COPIES))
    nets = {"XR": "xrload", "VDDR": "vddrf", "WL": "wlr", "Y": "yrload", "NL": "nrload", "BL": "blrload",
            "SMP": "smp", "SMPB": "smpb", "VREF": "vref", "VDD": "vdd", "VSS": "0"}
    for name in ("xinvp", "xinvn", "xlimit", "xpass", "xsmpn", "xsmpp"):
        out.extend(copy_device(reference[name], f"{name}ref", nets, LOAD_COPIES))
    add("* the replicas' middle nodes, 15 times the capacitance of XR")
    add(f"cxrload    xrload 0 {LOAD_COPIES * REPLICA_CX_FF:g}f")
    for node in ("blload", "blrload"):
        out.extend(copy_device(precharge["xpre"], f"xpre{node}", {"BL": node, "PCH": "pch", "VSS": "0"},
                               LOAD_COPIES))
        add(f"c{node:<9} {node} 0 {LOAD_COPIES * 35:g}f")
    add("* the amplifiers' enable inverters on SAE")
    nets = {"SAE": "sae", "SAEB": "saebload", "VDD": "vddp", "VSS": "0"}
    for name in ("xsaebp", "xsaebn"):
        out.extend(copy_device(amplifier[name], f"{name}load", nets, LOAD_COPIES))
    add(f"csaebload  saebload 0 {LOAD_COPIES * 12:g}f")

    add("")
    add("* ---------------------------------------------------------- pass gate ceiling")
    add("* The cell's pass gate with its gate at the word line's high level and")
    add("* 100 nA out of its source: VDD - Vtn as BL sees it")
    add("xceiling   vddp vddp ceilnode 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15")
    add("+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1")
    add("iceiling   ceilnode 0 100n")

    add("")
    add("* ---------------------------------------------------------- wire loads")
    add("* Row and control wires across 16 column pitches of about 8 um at 0.2 fF/um")
    for row in range(ROWS):
        add(f"cwl{row:<7} wl{row} 0 26f")
        add(f"cvddr{row:<5} vddr{row} 0 26f")
    for net in ("wlr", "vddrf", "pch", "sae", "smp", "smpb", "vref"):
        add(f"c{net:<9} {net} 0 26f")

    add("")
    add("* ---------------------------------------------------------- forced pattern")
    add("* A fixture of 1 mS holds X of each cell at its level for 18 ns and lets")
    add("* it go 2 ns before READ rises, so X then takes the row supply's kick")
    add("* just as XR does. It also holds X at VDD/2 for the operating point,")
    add("* which failed at ss, 0 C, 1.98 V with the middle nodes free.")
    expected = []
    for row in range(ROWS):
        terms = []
        for pass_index in range(2):
            cycle = read_cycle(pass_index, row)
            release = cycle * PERIOD_NS - PERIOD_NS / 2 - 2
            value, bit = level(PATTERN[row], pass_index == 1)
            value = value.strip("{}")
            terms.append((release - 18, release, value))
            expected.append((pass_index, row, bit, PATTERN[row]))
        (a0, b0, v0), (a1, b1, v1) = terms
        node = f"xcol.xcell{row}.x"
        add(f"bhold{row:<5} 0 {node} i=1m*((time<=0 ? (supply/2 - v({node})) : 0) +")
        add(f"+ ((time>{a0:g}n && time<{b0:g}n) ? ({v0} - v({node})) :")
        add(f"+ ((time>{a1:g}n && time<{b1:g}n) ? ({v1} - v({node})) : 0)))")

    add("")
    add("* ---------------------------------------------------------- measurements")
    add(".control")
    add("set num_threads=1")
    saves = ["sae", "q", "vdd", "xcol.bl", "xcol.blr", "vddrf", "vref", "wlr", "ceilnode"]
    saves += [f"vddr{r}" for r in range(ROWS)] + [f"xcol.xcell{r}.x" for r in range(ROWS)]
    for start in range(0, len(saves), 8):
        add("save " + " ".join(saves[start:start + 8]))
    add(f"tran 20p {stop_ns:g}n 0 100p")
    add("")
    add("let supply = -1")
    add("meas tran supply find v(vdd) at=1n")
    add("let half = supply/2")
    add("let errors = 0")
    add("let failures = 0")
    add("let weak_errors = 0")
    add("let margin_100 = 10")
    add("let margin_20 = 10")
    add("let blr_max = -10")
    add("let droop_row = 0")
    add("let droop_ref = 0")
    add("let droop_gap = 0")
    bits = " ".join(str(bit) for _, _, bit, _ in expected)
    kinds = " ".join("1" if entry in (LOW, HIGH) else ("2" if abs(entry) > 0.05 else "3")
                     for _, _, _, entry in expected)
    cycles = " ".join(str(read_cycle(p, r)) for p, r, _, _ in expected)
    add(f"compose expected values {bits}")
    add("* 1 rail, 2 VDD/2 +-100 mV, 3 VDD/2 +-20 mV")
    add(f"compose kind values {kinds}")
    add(f"compose cycle values {cycles}")
    add("")
    add("let ceiling_v = -10")
    add("* Lowest VDDR of the read row from 1.2 ns after its rise to 4 ns")
    add(f"let rowlows = vector({2 * ROWS})")
    for n, (pass_index, row, _, _) in enumerate(expected):
        edge_ns = read_cycle(pass_index, row) * PERIOD_NS
        add("let rowlow = -10")
        add(f"meas tran rowlow min v(vddr{row}) from={edge_ns + 1.2:g}n to={edge_ns + 4:g}n")
        add(f"let rowlows[{n}] = rowlow")
    add("")
    first = read_cycle(0, 0) * PERIOD_NS
    last = read_cycle(1, ROWS - 1) * PERIOD_NS
    add(f"let fire_first = {first:g}e-9")
    add(f"let fire_last = {last + 4:g}e-9")
    add("meas tran ceiling_v min v(ceilnode) from=$&fire_first to=$&fire_last")
    add("let n = 0")
    add(f"while n lt {2 * ROWS}")
    add("  let row = floor(n/2)")
    add(f"  let edge = cycle[n]*{PERIOD_NS:g}e-9")
    add(f"  let sample = edge + {PERIOD_NS - 0.5:g}e-9")
    add(f"  let before = edge - 0.5e-9")
    add(f"  let settled = edge + 1.2e-9")
    add("  let fire = -1")
    add("  let qout = -10")
    add("  let bitline = -10")
    add("  let reference = -10")
    add("  let rowhigh = -10")
    add("  let refhigh = -10")
    add("  let vddnow = -10")
    add("  meas tran fire when v(sae)=$&half rise=1 td=$&edge")
    add("  meas tran bitline find v(xcol.bl) at=$&fire")
    add("  meas tran reference find v(xcol.blr) at=$&fire")
    add("  meas tran qout find v(q) at=$&sample")
    add("  let rowhigh = rowlows[n]")
    add("  meas tran refhigh min v(vddrf) from=$&settled to=$&fire")
    add("  meas tran vddnow find v(vdd) at=$&before")
    add("  if fire lt 0 or fire gt sample or qout lt -5 or bitline lt -5 or reference lt -5 or rowhigh lt -5 or refhigh lt -5")
    add("    let failures = failures + 1")
    add("  end")
    add("  let bit = qout gt half")
    add("  let margin = (bitline - reference)*(1 - 2*expected[n])")
    add("  if kind[n] eq 3")
    add("    if bit ne expected[n]")
    add("      let weak_errors = weak_errors + 1")
    add("    end")
    add("    if margin lt margin_20")
    add("      let margin_20 = margin")
    add("    end")
    add("  else")
    add("    if bit ne expected[n]")
    add("      let errors = errors + 1")
    add("    end")
    add("    if kind[n] eq 2 and margin lt margin_100")
    add("      let margin_100 = margin")
    add("    end")
    add("  end")
    add("  if vddnow - rowhigh gt droop_row")
    add("    let droop_row = vddnow - rowhigh")
    add("  end")
    add("  if abs(rowhigh - refhigh) gt droop_gap")
    add("    let droop_gap = abs(rowhigh - refhigh)")
    add("  end")
    add("  if vddnow - refhigh gt droop_ref")
    add("    let droop_ref = vddnow - refhigh")
    add("  end")
    add("  let thiskind = kind[n]")
    add("  let thisbit = expected[n]")
    add("  echo read $&n row $&row kind $&thiskind expected $&thisbit q $&bit bl $&bitline blr $&reference margin $&margin vddr $&rowhigh vddrf $&refhigh")
    add("  if reference gt blr_max")
    add("    let blr_max = reference")
    add("  end")
    add("  let n = n + 1")
    add("end")
    add("")
    add("* A read that could not be measured counts as an error.")
    add("let bit_errors = errors + failures")
    add("let margin_100_mv = margin_100*1000")
    add("let blr_headroom_mv = (ceiling_v - 0.1 - blr_max)*1000")
    add("let margin_20_mv = margin_20*1000")
    add("let blr_max_v = blr_max")
    add("let droop_vddr_mv = droop_row*1000")
    add("let droop_vddrf_mv = droop_ref*1000")
    add("let droop_gap_mv = droop_gap*1000")
    add("print bit_errors margin_100_mv margin_20_mv weak_errors blr_max_v blr_headroom_mv droop_vddr_mv droop_vddrf_mv droop_gap_mv failures")
    add("rusage time")
    add(".endc")
    add("")
    add(".end")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write benches/readout.sp")
    parser.add_argument("--output", type=Path, default=Path(__file__).resolve().parent / "readout.sp")
    arguments = parser.parse_args(argv)
    arguments.output.write_text(deck())


if __name__ == "__main__":
    main()
