# ------------------------------------------------------------------ #
# delay.py  Bitline discharge and row driver transient delays        #
# ------------------------------------------------------------------ #

import measure
from spice import Job, column, control_block, device_geometry, extract_subcircuits, library_line

CONDITIONS = (("tt", 27, 1.8), ("ss", 0, 1.62), ("sf", 85, 1.62), ("fs", 85, 1.62), ("ff", 85, 1.98))
QUICK_CONDITIONS = (("tt", 27, 1.8),)
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
INVERTER_WN_UM = 0.42
INVERTER_WP_UM = (0.42, 0.84)
PASS_W_UM = (0.42, 0.84)
LENGTH_UM = 0.15
BITLINE_F = 40e-15
WIRE_F = 30e-15
GATES_PER_ROW = 16
DRIVERS = ("sky130_fd_sc_hd__and2_4", "sky130_fd_sc_hd__and2_2")
SOURCE_OHM = 100
EDGE_S = 50e-12
START_S = 0.2e-9
STOP_S = 12e-9
BITLINE_DROP_V = 0.2


def pulse(vdd):
    return f"PULSE(0 {vdd} {START_S:.3g} {EDGE_S:.3g} {EDGE_S:.3g} 40n 80n)"


def bitline_cases():
    return [(wp, wpass) for wp in INVERTER_WP_UM for wpass in PASS_W_UM]


def driver_cases():
    return [(driver, wpass) for driver in DRIVERS for wpass in PASS_W_UM]


def deck(corner, temp, vdd):
    lines = [
        f"* bitline discharge and row driver at {corner} {temp} C {vdd} V",
        library_line(corner),
        f".temp {temp}",
        f"Vdd vdd 0 {vdd}",
    ]
    saves = []

    # cell inverter holding a 1, pass gate, bitline
    for index, (wp, wpass) in enumerate(bitline_cases()):
        lines += [
            f"Vword{index} wsrc{index} 0 {pulse(vdd)}",
            f"Rword{index} wsrc{index} wbuf{index} {SOURCE_OHM}",
            f"Xbuf{index} wbuf{index} 0 0 vdd vdd wl{index} sky130_fd_sc_hd__buf_4",
            f"Xinvn{index} out{index} vdd 0 0 {NFET} w={INVERTER_WN_UM} l={LENGTH_UM} {device_geometry(INVERTER_WN_UM)}",
            f"Xinvp{index} out{index} vdd vdd vdd {PFET} w={wp} l={LENGTH_UM} {device_geometry(wp)}",
            f"Xpass{index} bl{index} wl{index} out{index} 0 {NFET} w={wpass} l={LENGTH_UM} {device_geometry(wpass)}",
            f"Cbl{index} bl{index} 0 {BITLINE_F}",
            f".ic v(bl{index})={vdd}",
        ]
        saves += [f"v(wl{index})", f"v(bl{index})"]

    # row driver into 16 pass-gate gates and wire
    for index, (driver, wpass) in enumerate(driver_cases()):
        lines += [
            f"Vclk{index} csrc{index} 0 {pulse(vdd)}",
            f"Rclk{index} csrc{index} clk{index} {SOURCE_OHM}",
            f"Xdrv{index} vdd clk{index} 0 0 vdd vdd row{index} {driver}",
            f"Cwire{index} row{index} 0 {WIRE_F}",
        ]
        for gate in range(GATES_PER_ROW):
            lines.append(f"Xgate{index}_{gate} 0 row{index} 0 0 {NFET} w={wpass} l={LENGTH_UM} {device_geometry(wpass)}")
        saves += [f"v(clk{index})", f"v(row{index})"]

    lines += [
        ".save " + " ".join(saves),
        extract_subcircuits(("sky130_fd_sc_hd__buf_4",) + DRIVERS),
        control_block(f"tran 2p {STOP_S:.3g} 0 5p\nwrdata tran.txt {' '.join(saves)}"),
    ]
    return "\n".join(lines)


def conditions(quick):
    return QUICK_CONDITIONS if quick else CONDITIONS


def jobs(quick):
    return [Job(f"delay_{corner}_{temp}", deck(corner, temp, vdd), ["tran.txt"])
            for corner, temp, vdd in conditions(quick)]


def bitline_times(time, word_line, bitline, vdd):
    """Times from WL rising through VDD/2 to BL falling by 200 mV and to VDD/2."""
    drop = measure.delay(time, word_line, vdd / 2, "rise", bitline, vdd - BITLINE_DROP_V, "fall")
    half = measure.delay(time, word_line, vdd / 2, "rise", bitline, vdd / 2, "fall")
    return drop, half


def driver_times(time, clock, row, vdd):
    """Delay from CLK at the gate pin to WL, both at VDD/2, and WL 10-90 % rise."""
    delay = measure.delay(time, clock, vdd / 2, "rise", row, vdd / 2, "rise")
    rise = measure.transition_time(time, row, 0.1 * vdd, 0.9 * vdd, "rise")
    return delay, rise


def build(results, quick, context):
    header = ["block", "corner", "temp_c", "vdd_v", "driver", "wp_um", "wpass_um", "figure", "time_s"]
    rows = []
    for corner, temp, vdd in conditions(quick):
        table = results[f"delay_{corner}_{temp}"]["tran.txt"]
        time = next(iter(table.values()))
        for index, (wp, wpass) in enumerate(bitline_cases()):
            drop, half = bitline_times(time, column(table, f"v(wl{index})"), column(table, f"v(bl{index})"), vdd)
            common = ["bitline", corner, temp, vdd, "sky130_fd_sc_hd__buf_4", wp, wpass]
            rows.append(common + ["bl_drop_200mv", drop])
            rows.append(common + ["bl_half_vdd", half])
        for index, (driver, wpass) in enumerate(driver_cases()):
            delay, rise = driver_times(time, column(table, f"v(clk{index})"), column(table, f"v(row{index})"), vdd)
            common = ["row_driver", corner, temp, vdd, driver, "", wpass]
            rows.append(common + ["wl_delay_from_clk", delay])
            rows.append(common + ["wl_rise_10_90", rise])
    return header, rows
