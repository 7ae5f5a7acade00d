#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# phekey_post.py  figures from the benches' printed records           #
# ------------------------------------------------------------------ #
"""Turns the per-cell records that the decks print into the figures of
the specification rows. Usage: phekey_post.py BENCH [RECORDS]; RECORDS
defaults to $SIGNOFF_DIR/records.txt."""

import math
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(Exception):
    pass


# ---------------------------------------------------------------- parsing

def scalar(text, name):
    """The value printed last as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.M)
    if not found:
        raise RecordError(f"no '{name} = number' in the record")
    return float(found[-1])


def records(text, tag, fields):
    """Lines 'tag f1 f2 ...' with exactly len(fields) numbers after the tag."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        if len(parts) != len(fields) + 1:
            raise RecordError(f"garbled '{tag}' line: {line!r}")
        try:
            values = [float(part) for part in parts[1:]]
        except ValueError:
            raise RecordError(f"garbled '{tag}' line: {line!r}") from None
        if any(math.isnan(value) for value in values):
            raise RecordError(f"not a number in '{tag}' line: {line!r}")
        rows.append(dict(zip(fields, values)))
    return rows


def keyed(rows, size, tag):
    """Rows keyed by (group, cell); every key of the sample exactly once."""
    table = {}
    for row in rows:
        key = (int(row["group"]), int(row["cell"]))
        if key in table:
            raise RecordError(f"'{tag}' record for {key} printed twice")
        table[key] = row
    if len(table) != size:
        raise RecordError(f"{len(table)} '{tag}' records, expected {size}")
    return table


# ---------------------------------------------------------------- settle

def settle_times(finals, lasts, threshold, start_bits=0, enable_s=0.0):
    """Time from enable after which each cell holds its final bit.

    finals: final bit per cell, from the equilibrium solved before the
    transient. lasts: (time of the last crossing of the threshold or None,
    the node at the end of the transient). start_bits: the side each cell
    starts on, one for all or a list. A cell whose node ends on the wrong
    side, or that never crossed although it starts on the other side, is
    unsettled (infinite)."""
    if isinstance(start_bits, int):
        start_bits = [start_bits] * len(finals)
    times = []
    for final, start, (last, end) in zip(finals, start_bits, lasts):
        end_bit = 1 if end > threshold else 0
        if end_bit != final:
            times.append(math.inf)
        elif last is None:
            times.append(0.0 if final == start else math.inf)
        else:
            times.append(max(last - enable_s, 0.0))
    return times


def quantile_time(times, share):
    """Least time by which at least the share of cells hold their bit."""
    if not times:
        raise RecordError("no cells")
    ordered = sorted(times)
    index = max(math.ceil(share * len(ordered)) - 1, 0)
    return ordered[index]


def settle_figures(text, size=256):
    """t95 from the last crossings of VREF, the median time into the 10 %
    band about each cell's own equilibrium, and the start level."""
    threshold = scalar(text, "vref_v")
    enable_s = scalar(text, "enable_s")
    tstop = scalar(text, "tstop_s")
    equilibria = keyed(records(text, "eq", ["group", "cell", "x"]), size, "eq")
    starts = keyed(records(text, "start", ["group", "cell", "x"]), size, "start")
    bands = keyed(records(text, "band", ["group", "cell", "t"]), size, "band")
    lasts = keyed(records(text, "last", ["group", "cell", "t", "x"]), size, "last")
    keys = sorted(equilibria)
    finals, start_bits, crossings, band_times, offsets = [], [], [], [], []
    for key in keys:
        start = starts[key]["x"]
        if start < 0:
            raise RecordError(f"no start level of cell {key}")
        finals.append(1 if equilibria[key]["x"] > threshold else 0)
        start_bits.append(1 if start > threshold else 0)
        offsets.append(start - threshold)
        last = lasts[key]["t"]
        crossings.append((None if last < 0 else last, lasts[key]["x"]))
        band = bands[key]["t"]
        band_times.append(math.inf if band < 0 else max(band - enable_s, 0.0))
    times = settle_times(finals, crossings, threshold, start_bits, enable_s)
    t95 = quantile_time(times, 0.95)
    if math.isinf(t95):
        unsettled = sum(math.isinf(t) for t in times)
        raise RecordError(f"{unsettled} of {size} cells unsettled after {tstop} s:"
                          " 95 % is not reached within the transient")
    band_median = quantile_time(band_times, 0.5)
    if math.isinf(band_median):
        raise RecordError(f"half the cells are not within 10 % of their equilibrium after {tstop} s")
    mean_offset = sum(offsets) / size
    return {
        "t95_ms": t95 * 1e3,
        "median_ms": band_median * 1e3,
        "crossing_median_ms": quantile_time(times, 0.5) * 1e3,
        "unsettled": sum(math.isinf(t) for t in times),
        "ones_share": sum(finals) / size,
        "start_offset_mv": mean_offset * 1e3,
        "start_offset_max_mv": max(abs(offset) for offset in offsets) * 1e3,
        "vref_v": threshold,
    }


# ---------------------------------------------------------------- sample

def sample_figures(text, size=256, rows=16):
    """Sign errors, flips and ones of the bits at every point.

    'settled' records give each node's offset from VDD/2. The bits are
    the delivered ones where the records hold 'bit' lines (the array read
    through its read path), and otherwise the sign of each settled offset.
    Point 0 is the 27 C, 1.8 V reference that flips are counted against,
    and the point flagged as the corner's own gives the ones share. A sign
    error is a settled node on the other side of VDD/2 from the sign of
    its I0; the bits that differ from that sign are printed. Where the
    records also hold the relaxed offsets and, for the cells that the deck
    solved, the slope and last step of the solve, the largest gap between
    relaxed and settled node, the largest last step and the number of
    solved cells over all points are printed, and a slope that is not
    positive fails."""
    points = int(scalar(text, "points"))
    supplies = {}
    own = []
    for row in records(text, "point", ["point", "temp", "vdd", "own"]):
        supplies[int(row["point"])] = row["vdd"]
        if row["own"] == 1:
            own.append(int(row["point"]))
    if sorted(supplies) != list(range(points)) or points < 2:
        raise RecordError(f"points {sorted(supplies)} printed, expected 0 to {points - 1}")
    if len(own) != 1:
        raise RecordError(f"{len(own)} points flagged as the corner's own, expected one")
    holds = records(text, "hold", ["point", "group", "cell", "drop"])
    nodes = records(text, "settled", ["point", "group", "cell", "dx"])
    relaxed_nodes = records(text, "relaxed", ["point", "group", "cell", "dx"])
    solves = records(text, "solve", ["point", "group", "cell", "slope", "step"])
    delivered = records(text, "bit", ["point", "group", "cell", "q"])
    supplies_read = records(text, "row", ["point", "row", "vddr"])
    through_read_path = bool(delivered)
    bits = {}
    signs = {}
    sign_errors = 0
    offsets = []
    relax_gap = 0.0
    last_step = 0.0
    solved_cells = 0
    for point in range(points):
        supply = supplies[point]
        powered = [row for row in supplies_read if row["point"] == point]
        if through_read_path and len(powered) != rows:
            raise RecordError(f"{len(powered)} row supplies printed at point {point}, expected {rows}")
        for row in powered:
            if row["vddr"] < 0.9 * supply:
                raise RecordError(f"row supply {row['vddr']:.3f} V at the read of row"
                                  f" {int(row['row'])}, point {point}: the row was not powered")
        held = keyed([row for row in holds if row["point"] == point], size, "hold")
        settled = keyed([row for row in nodes if row["point"] == point], size, "settled")
        if relaxed_nodes or solves:
            relaxed = keyed([row for row in relaxed_nodes if row["point"] == point],
                            size, "relaxed")
            solved = {}
            for row in solves:
                if row["point"] == point:
                    key = (int(row["group"]), int(row["cell"]))
                    if key in solved or key not in settled:
                        raise RecordError(f"'solve' record for {key} at point {point}"
                                          " printed twice or for no settled cell")
                    solved[key] = row
            for key, row in solved.items():
                if not row["slope"] > 0:
                    raise RecordError(f"slope {row['slope']:.3g} S of {key} at point"
                                      f" {point}: no stable equilibrium")
                last_step = max(last_step, abs(row["step"]))
            solved_cells += len(solved)
            for key in settled:
                relax_gap = max(relax_gap, abs(relaxed[key]["dx"] - settled[key]["dx"]))
        if through_read_path:
            read = keyed([row for row in delivered if row["point"] == point], size, "bit")
        bits[point] = {}
        signs[point] = {}
        for key in held:
            drop = held[key]["drop"]
            if drop == 0:
                raise RecordError(f"no current through the hold of {key}")
            offset = settled[key]["dx"]
            signs[point][key] = 1 if drop > 0 else 0
            sign_errors += signs[point][key] != (1 if offset > 0 else 0)
            if through_read_path:
                q = read[key]["q"]
                if q < 0:
                    raise RecordError(f"no delivered bit for {key} at point {point}")
                bits[point][key] = 1 if q > supply / 2 else 0
            else:
                bits[point][key] = 1 if offset > 0 else 0
            if point == 0:
                offsets.append(offset)
    reference = bits[0]
    flipped = set()
    for point in range(points):
        flipped.update(key for key in reference if bits[point][key] != reference[key])
    mean = sum(offsets) / len(offsets)
    spread = math.sqrt(sum((offset - mean) ** 2 for offset in offsets) / len(offsets))
    mine = own[0]
    solve_figures = {}
    if relaxed_nodes or solves:
        solve_figures = {"relax_gap_mv": relax_gap * 1e3, "solve_step_uv": last_step * 1e6,
                         "solved_cells": solved_cells}
    return {
        "sign_errors": sign_errors,
        "flips_pct": 100.0 * len(flipped) / size,
        "ones_share": sum(bits[mine].values()) / size,
        "bits_against_sign": sum(bits[mine][key] != signs[mine][key] for key in bits[mine]),
        "x_spread_mv": spread * 1e3,
        "ones_share_ref": sum(reference.values()) / size,
        "delivered": 1 if through_read_path else 0,
        **solve_figures,
    }


# ---------------------------------------------------------------- whole

SENTINEL = -9.0
SENSE_LAG_MAX = 10e-9


def whole_figures(text, rows=16, bits=256, column=0, margin=0.1):
    """Errors of the serial word against the cells of the simulated column.

    A bit is an error when its cell's node, at the moment its word line
    opens, lies at least the margin from mid-supply on the other side, when
    the equilibrium solved after the run lies at least the margin from
    mid-supply on the other side of that node (an unsettled cell), or when
    the bit never came out. Cells inside the margin are weak bits."""
    supply = scalar(text, "supply_v")
    window = scalar(text, "window_s")
    ready = scalar(text, "ready_s")
    read_start = scalar(text, "tread_s")
    if ready <= window or ready > read_start:
        raise RecordError(f"READY at {ready} s, not between the window's end ({window} s)"
                          f" and the start of CLK_READ ({read_start} s)")
    done = scalar(text, "done_s")
    hold = scalar(text, "hold_s")
    if done <= read_start or hold >= done:
        raise RecordError(f"VDDA held from {hold} s, not before DONE at {done} s")
    if scalar(text, "relax_s") < 10 * scalar(text, "tau_s"):
        raise RecordError("the reference relaxed for less than ten relaxation times")
    half = supply / 2
    opens = {int(row["row"]): row for row in records(text, "open", ["row", "x", "bl", "blr", "lag"])}
    droops = {int(row["row"]): row for row in records(text, "droop", ["row", "vddp", "vddr", "vddrf"])}
    equilibria = {int(row["row"]): row["x"] for row in records(text, "eq", ["row", "x"])}
    # bits in the order they came out: the samples whose valid flag is high
    samples = sorted(records(text, "serial", ["edge", "sdo", "valid"]), key=lambda row: row["edge"])
    if not samples:
        raise RecordError("no serial samples")
    if any(row["valid"] < -0.5 or row["sdo"] < -0.5 for row in samples):
        raise RecordError("a serial sample was not measured")
    serial = {index: row for index, row in enumerate(row for row in samples if row["valid"] > half)}
    for name, table in (("open", opens), ("droop", droops), ("eq", equilibria)):
        if sorted(table) != list(range(rows)):
            raise RecordError(f"'{name}' records for rows {sorted(table)}, expected 0 to {rows - 1}")
    for row, values in opens.items():
        if not 0 < values["lag"] < SENSE_LAG_MAX:
            raise RecordError(f"sense enable {row + 1} comes {values['lag']} s after word line {row}"
                              " opens, so it is not that row's")
    for row, values in droops.items():
        if SENTINEL in (values["vddp"], values["vddr"], values["vddrf"]):
            raise RecordError(f"no row supply value at the sense enable of row {row}")
    errors = weak = unsettled = missing = 0
    word = 0
    margins = []
    for row in range(rows):
        x = opens[row]["x"]
        if x == SENTINEL:
            raise RecordError(f"no node value when word line {row} opened")
        bit = serial.get(row * rows + column)
        if bit is None or bit["valid"] < half:
            missing += 1
            continue
        value = 1 if bit["sdo"] > half else 0
        word |= value << row
        equilibrium = equilibria[row]
        if abs(equilibrium - half) >= margin and (equilibrium > half) != (x > half):
            unsettled += 1
        elif abs(x - half) < margin:
            weak += 1
        elif value != (1 if x > half else 0):
            errors += 1
        else:
            if SENTINEL in (opens[row]["bl"], opens[row]["blr"]):
                raise RecordError(f"no bitline value at the sense enable of row {row}")
            difference = opens[row]["bl"] - opens[row]["blr"]
            margins.append(-difference if value else difference)
    valid = sum(1 for index in range(bits) if index in serial and serial[index]["valid"] > half)
    row_droop = [droops[row]["vddp"] - droops[row]["vddr"] for row in range(rows)]
    reference_droop = [droops[row]["vddp"] - droops[row]["vddrf"] for row in range(rows)]
    gaps = [droops[row]["vddrf"] - droops[row]["vddr"] for row in range(rows)]
    return {
        "bit_errors": errors + unsettled + missing,
        "unsettled_bits": unsettled,
        "missing_bits": missing + (bits - valid),
        "weak_bits": weak,
        "column_word": word,
        "least_bitline_margin_mv": (min(margins) * 1e3) if margins else 0.0,
        "vddr_droop_mv": max(row_droop) * 1e3,
        "vddrf_droop_mv": max(reference_droop) * 1e3,
        "droop_gap_mv": max(gaps, key=abs) * 1e3,
    }


# ---------------------------------------------------------------- energy

def energy_figures(text, bits=256):
    """Energy per bit of every IP supply from enable to the last bit, and
    the gated periphery's leakage before START. The drivers carry VDDP,
    VDDA and so nearly all of it. The columns' own VDD pins hold only
    junction leakage, which can integrate to a rounding residue of either
    sign, so only a failed measure is refused there."""
    enable = scalar(text, "enable_s")
    done = scalar(text, "done_s")
    awake = scalar(text, "en_read_s")
    window = scalar(text, "window_s")
    if enable <= 0 or done <= enable or not enable + window < awake < done:
        raise RecordError(f"no run from enable ({enable} s) through EN_READ ({awake} s)"
                          f" to the last bit ({done} s)")
    drivers = scalar(text, "energy_drivers_j")
    if drivers <= 0:
        raise RecordError("the drivers' integrated energy is not positive")
    columns = [scalar(text, name) for name in ("energy_column_j", "energy_loads_j")]
    if any(value == -1 for value in columns):
        raise RecordError("a column supply's energy was not measured")
    if any(abs(value) > drivers for value in columns):
        raise RecordError("a column's VDD pin draws more than the drivers")
    leak = scalar(text, "gated_leak_a")
    if leak <= 0:
        raise RecordError("the gated leakage was not measured")
    total = drivers + sum(columns)
    return {
        "pj_per_bit": total / bits * 1e12,
        "drivers_pj_per_bit": drivers / bits * 1e12,
        "columns_fj_per_bit": sum(columns) / bits * 1e15,
        "gated_leak_na": leak * 1e9,
        "run_ms": (done - enable) * 1e3,
    }


# ---------------------------------------------------------------- startup

def startup_figures(text, size=256):
    threshold = scalar(text, "vref_v")
    low = keyed(records(text, "low", ["group", "cell", "x"]), size, "low")
    high = keyed(records(text, "high", ["group", "cell", "x"]), size, "high")
    differing = 0
    gaps = []
    ones = 0
    for key in sorted(low):
        bit_low = low[key]["x"] > threshold
        bit_high = high[key]["x"] > threshold
        differing += bit_low != bit_high
        ones += bit_low
        gaps.append(abs(low[key]["x"] - high[key]["x"]))
    return {
        "differing_bits": differing,
        "largest_gap_mv": max(gaps) * 1e3,
        "ones_share": ones / size,
        "vref_v": threshold,
    }


# ---------------------------------------------------------------- run log

# An operating point that failed and went on as a transient leaves free
# nodes and latches where the fallback left them, without an error.
FALLBACK = re.compile(r"transient op started|source stepping failed", re.IGNORECASE)


def check_log(text):
    """Raise when the simulator's log shows an operating point that only
    converged through the transient fallback."""
    found = FALLBACK.search(text)
    if found:
        raise RecordError(f"operating point fell back to a transient ('{found.group(0)}')")


# ---------------------------------------------------------------- entry

FIGURES = {
    "sample": sample_figures,
    "settle": settle_figures,
    "startup": startup_figures,
    "whole": whole_figures,
    "energy": energy_figures,
}


def main(argv):
    if len(argv) < 2 or argv[1] not in FIGURES:
        print(f"usage: phekey_post.py {'|'.join(FIGURES)} [RECORDS]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[2] if len(argv) > 2 else os.path.join(folder, "records.txt")
    log = os.path.join(folder, "run.log")
    try:
        if len(argv) <= 2 and os.path.exists(log):
            with open(log, errors="replace") as handle:
                check_log(handle.read())
        with open(path) as handle:
            text = handle.read()
        figures = FIGURES[argv[1]](text)
    except (OSError, RecordError) as error:
        print(f"phekey_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
