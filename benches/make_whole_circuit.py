#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# make_whole_circuit.py  Writes benches/whole_circuit.spice           #
# ------------------------------------------------------------------ #

from pathlib import Path

from kit_devices import REPLICA_CX_FF, copy_device, device_lines

ROWS = 16
COLUMNS = 16
OUTPUT = Path(__file__).resolve().parent / "whole_circuit.spice"

BLOCKS = ("puc_cell", "ref_cell", "precharge", "sense_amp", "column",
          "array_enable", "read_power", "read_ctrl", "row_driver", "array")

BUFFERED = (["en", "en_read", "read", "rowref", "rowpwrref"]
            + [f"rowpwr{r}" for r in range(ROWS)] + [f"row{r}" for r in range(ROWS)])


def names(prefix, count=ROWS, suffix=""):
    return " ".join(f"{prefix}{index}{suffix}" for index in range(count))


def banner(title):
    return f"* ---------------------------------------------------------- {title}"


def header():
    return [
        "* ------------------------------------------------------------------ *",
        "* whole_circuit.spice  array, drivers and sequencer for whole runs    *",
        "* ------------------------------------------------------------------ *",
        "",
        "* Written by benches/make_whole_circuit.py. The decks that include this",
        "* set supply, tstart and period and drive the window, clock and fixture",
        "* sources from their control sections.",
        "",
        ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    ] + [f".include $ROOT/design/{block}.spice" for block in BLOCKS]


def supplies():
    return [
        "",
        banner("supplies"),
        "* Norton supplies of 0.1 ohm, so that no source branch current has to",
        "* converge to the cells' 1e-20 A tolerance. Each one's current is its",
        "* source's less its resistor's. The drivers take theirs through a 0 V",
        "* source, whose current, the gated leakage at the least, never falls to",
        "* fA as the columns' does.",
        "idd_drivers 0 vdrv_src {supply/0.1}",
        "rdd_drivers vdrv_src 0 0.1",
        "vamm_drivers vdrv_src vdrv_sup 0",
        "idd_column  0 vddc_sup {supply/0.1}",
        "rdd_column  vddc_sup 0 0.1",
        "idd_loads   0 vddl_sup {supply/0.1}",
        "rdd_loads   vddl_sup 0 0.1",
        "idd_digital 0 vddd_sup {supply/0.1}",
        "rdd_digital vddd_sup 0 0.1",
        "idd_fixture 0 vddf_sup {supply/0.1}",
        "rdd_fixture vddf_sup 0 0.1",
        "",
        "* mid-supply for the hold fixture",
        "ihalf 0 vhalf {supply/2/100}",
        "rhalf vhalf 0 100",
    ]


def stimulus():
    lines = [
        "",
        banner("stimulus"),
        "* Controls are Norton sources (current into 100 ohm). START is a single",
        "* 20 ns pulse: a repeating pulse source restarted the window every second.",
        "irst    0 rst_a   pwl(0 0 1u 0 1.001u {supply/100})",
        "rrst    rst_a   0 100",
        "istart  0 start_a pwl(0 0 {tstart} 0 {tstart+0.1n} {supply/100} {tstart+20n} {supply/100} {tstart+20.1n} 0)",
        "rstart  start_a 0 100",
        "* CLK_READ, started after READY by the deck",
        "iclkr   0 clkr_s  pulse(0 {supply/100} 1 100p 100p 9.9n 20n 1)",
        "rclkr   clkr_s  0 100",
        "xclkbuf clkr_s 0 0 vddd_sup vddd_sup clk sky130_fd_sc_hd__clkbuf_8",
        "",
        "* settle window pins, set by the deck",
    ]
    for bit in range(12):
        lines += [f"icnt{bit:<2} 0 cnt{bit} 0", f"rcnt{bit:<2} cnt{bit} 0 100"]
    for bit in range(4):
        lines += [f"iscl{bit} 0 scl{bit} 0", f"rscl{bit} scl{bit} 0 100"]
    lines += [
        "",
        "* step guards, breakpoint trains set by the deck",
        "istep_start 0 step_start_a pulse(0 0 1 0.5 0.5 0 1 1)",
        "rstep_start step_start_a 0 100",
        "istep_read  0 step_read_a  pulse(0 0 1 0.5 0.5 0 1 1)",
        "rstep_read  step_read_a  0 100",
    ]
    return lines


def settle_clock():
    return [
        "",
        banner("settle clock"),
        "* CLK_SETTLE drives only the sequencer's RTL, so it is a digital ring:",
        "* a NAND whose output feeds its own input toggles every half period while",
        "* its enable is high, and rests high when it falls. Enable fast picks",
        "* 100 kHz and enable slow 1 kHz.",
        "iclks_fast 0 clks_fast_a pwl(0 0 1 0)",
        "rclks_fast clks_fast_a 0 100",
        "iclks_slow 0 clks_slow_a pwl(0 0 1 0)",
        "rclks_slow clks_slow_a 0 100",
        "aclks_en [clks_fast_a clks_slow_a] [clks_fast_en clks_slow_en] to_logic",
        "aclks_fast [clks_fast_en clks_fast] clks_fast ring_fast",
        "aclks_slow [clks_slow_en clks_slow] clks_slow ring_slow",
        "aclks_pick [clks_fast clks_slow] clks_d settle_pick",
        ".model ring_fast d_nand rise_delay=5u fall_delay=5u input_load=0",
        ".model ring_slow d_nand rise_delay=0.5m fall_delay=0.5m input_load=0",
        "* both rings rest high when stopped, so their AND is the clock",
        ".model settle_pick d_and rise_delay=1n fall_delay=1n input_load=0",
    ]


def sequencer():
    rows_d = " ".join(f"row{r}_d" for r in reversed(range(ROWS)))
    pwr_d = " ".join(f"rp{r}_d" for r in reversed(range(ROWS)))
    q_d = " ".join(f"q{c}_d" for c in reversed(range(COLUMNS)))
    q_a = " ".join(f"q{c}" for c in reversed(range(COLUMNS)))
    cnt_a = " ".join(f"cnt{b}" for b in reversed(range(12)))
    cnt_d = " ".join(f"cnt{b}_d" for b in reversed(range(12)))
    scl_a = " ".join(f"scl{b}" for b in reversed(range(4)))
    scl_d = " ".join(f"scl{b}_d" for b in reversed(range(4)))
    digital_out = (["ready_d", "sdo_d", "valid_d", "done_d", "en_d", "en_read_d", "read_d", "rowpwrref_d"]
                   + [f"rp{r}_d" for r in range(ROWS)] + ["rowref_d"] + [f"row{r}_d" for r in range(ROWS)])
    analog_out = ["ready", "sdo", "valid", "done"] + [f"{name}_s" for name in BUFFERED[:2] + ["read", "rowpwrref"]]
    analog_out += [f"rowpwr{r}_s" for r in range(ROWS)] + ["rowref_s"] + [f"row{r}_s" for r in range(ROWS)]
    lines = [
        "",
        banner("sequencer"),
        ".model to_logic  adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=1p fall_delay=1p",
        ".model to_analog dac_bridge out_low=0 out_high={supply} out_undef=0 t_rise=50p t_fall=50p",
        ".model sequencer d_cosim simulation=\"ivlng\" delay=1p",
        "+ sim_args=[\"$ROOT/build/cosim/phekey_seq_cosim.vvp\"]",
        "",
        f"abridge_in [rst_a start_a clk {cnt_a} {scl_a}",
        f"+          {q_a}]",
        f"+          [rst_d start_d clkr_d {cnt_d} {scl_d}",
        f"+          {q_d}] to_logic",
        "",
        "* control: RST_N START CLK_SETTLE CLK_READ SETTLE_COUNT[11:0] SETTLE_SCALE[3:0]",
        "* sense:   Q[15:0]",
        "* status:  READY SDO SDO_VALID DONE EN_ARRAY EN_READ READ ROWPWRREF ROWPWR[15:0]",
        "* rows:    ROWREF ROW[15:0]",
        f"aseq [rst_d start_d clks_d clkr_d {cnt_d} {scl_d}",
        f"+     {q_d}]",
        "+    [ready_d sdo_d valid_d done_d en_d en_read_d read_d rowpwrref_d",
        f"+     {pwr_d}",
        f"+     rowref_d {rows_d}] sequencer",
        "",
        f"abridge_out [{' '.join(digital_out)}]",
        f"+           [{' '.join(analog_out)}] to_analog",
        "",
        "* Each bridge output sources 1 uA, so that its branch current never sits",
        "* at zero, where it cannot converge to the 1e-20 A tolerance of the cells.",
    ]
    lines += [f"ib_{node:<12} {node:<12} 0 1u" for node in analog_out]
    lines += ["", banner("kit buffers")]
    lines += [f"xbuf_{name:<10} {name}_s 0 0 vddd_sup vddd_sup {name:<10} sky130_fd_sc_hd__buf_2"
              for name in BUFFERED]
    lines += [
        "",
        "* digital outputs seen by the host",
        "cready ready 0 10f",
        "csdo   sdo   0 10f",
        "cvalid valid 0 10f",
        "cdone  done  0 10f",
    ]
    return lines


def reference():
    return [
        "",
        banner("reference"),
        "* VREF through its source impedance",
        "iref  0 vref_src {supply/2/1k}",
        "rref  vref_src 0 1k",
        "cref  vref_src 0 1p",
        "vamm_ref vref_src vref 0",
    ]


def drivers():
    return [
        "",
        banner("drivers"),
        "xdrv vdrv_sup 0 en en_read clk read",
        f"+ {names('row')}",
        f"+ {names('rowpwr')}",
        "+ rowref rowpwrref",
        "+ vdda vddp idle pch sae smp smpb wlpulse",
        f"+ {names('wl')} wlr",
        f"+ {names('vddr')} vddrf",
        "+ array_drivers",
    ]


def columns():
    lines = [
        "",
        banner("column under test"),
        "xcol vddc_sup vdda vddp idle",
        f"+ {names('vddr')} vddrf 0",
        f"+ {names('wl')} wlr pch sae smp smpb vref q0 column",
        "",
        banner("other columns"),
        "* Copies of the drawn devices that load the shared nets, 15 wide (m on",
        "* kit devices: these loads carry no figure of their own). Each row's",
        "* cells drive the 15 bitlines lumped in one node. Even rows hold their",
        "* inputs at VSS, where the cells charge the bitlines hardest and the row",
        "* supply droops most while the word line is open, odd rows at VDD/2,",
        "* where the inverters draw their largest current. The replicas sample",
        "* the real VREF, and the amplifiers stand as their enable inverters, so",
        "* Q[15:1] rest low.",
    ]
    cell = device_lines("puc_cell")
    replica = device_lines("ref_cell")
    amplifier = device_lines("sense_amp")
    precharge = device_lines("precharge")
    copies = COLUMNS - 1
    for row in range(ROWS):
        level = "0" if row % 2 == 0 else "vhalf"
        nets = {"X": level, "VDDR": f"vddr{row}", "WL": f"wl{row}", "Y": f"yload{row}",
                "NL": f"nload{row}", "BL": "blload", "VDD": "vddl_sup", "VSS": "0"}
        for name in ("xinvp", "xinvn", "xlimit", "xpass"):
            lines += copy_device(cell[name], f"{name}_{row}", nets, copies, width=14)
    nets = {"XR": "xrload", "VDDR": "vddrf", "WL": "wlr", "Y": "yrload", "NL": "nrload", "BL": "blrload",
            "SMP": "smp", "SMPB": "smpb", "VREF": "vref", "VDD": "vddl_sup", "VSS": "0"}
    for name in ("xinvp", "xinvn", "xlimit", "xpass", "xsmpn", "xsmpp"):
        lines += copy_device(replica[name], f"{name}_ref", nets, copies, width=14)
    lines.append(f"cxrload        xrload 0 {copies * REPLICA_CX_FF:g}f")
    for node in ("blload", "blrload"):
        lines += copy_device(precharge["xpre"], f"xpre_{node}", {"BL": node, "PCH": "pch", "VSS": "0"}, copies, width=14)
        lines.append(f"c{node:<13} {node} 0 {copies * 31}f")
    nets = {"SAE": "sae", "SAEB": "saebload", "VDD": "vddp", "VSS": "0"}
    for name in ("xsaebp", "xsaebn"):
        lines += copy_device(amplifier[name], f"{name}_load", nets, copies, width=14)
    lines.append(f"csaebload      saebload 0 {copies * 12}f")
    lines += [
        "* the other 240 cells' upper leakers on VDDA, their middle nodes at VDD/2",
    ]
    lines += copy_device(cell["xupper"], "xupper_load", {"VDDA": "vdda", "X": "vhalf"}, ROWS * copies, width=14)
    lines.append("")
    lines += [f"rq{c:<3} q{c} 0 10k" for c in range(1, COLUMNS)]
    return lines


def fixtures():
    lines = [
        "",
        banner("reference fixtures"),
        "* From the deck's hold time a conductance of 1 S holds VDDA at VDD from",
        "* its own supply, before DONE can turn the array off. From the release",
        "* time a conductance of 1 uS holds each X of the column under test at",
        "* VDD/2, and when it falls the cells relax to the equilibrium that their",
        "* bits are judged against.",
        "ivdda_hold 0 vdda_hold pwl(0 0 1 0)",
        "rvdda_hold vdda_hold 0 1",
        "bvdda_hold vddf_sup vdda i = v(vdda_hold) * (v(vddf_sup) - v(vdda))",
        "ix_hold 0 x_hold pwl(0 0 1 0)",
        "rx_hold x_hold 0 1",
    ]
    for r in range(ROWS):
        lines.append(f"bx_hold{r:<2} vhalf xcol.xcell{r}.x i = v(x_hold) * 1e-6 * (v(vhalf) - v(xcol.xcell{r}.x))")
    return lines


def main():
    lines = header() + supplies() + stimulus() + settle_clock() + sequencer() + reference()
    lines += drivers() + columns() + fixtures()
    OUTPUT.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
