#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# read_timing_post.py  read periphery figures from the timing records #
# ------------------------------------------------------------------ #

import os
import sys

import numpy as np

from phekey_post import RecordError, check_log

PERIOD_S = 20e-9
CLOCK_SLACK_S = 1e-9
WAKE_LEVEL = 0.99
RELEASE_LEVEL = 0.1
RISE_LOW, RISE_HIGH = 0.1, 0.9
WAVES = ("clk", "en_read", "vdd", "vddp", "idle", "sae", "wlr", "vddrf")


# ---------------------------------------------------------------- records

def read_records(text):
    """Enable time, end of the wake-up and the reads (index, row, level, edge)."""
    enable, wake_end, reads = None, None, []
    for line in text.splitlines():
        parts = line.split()
        if not parts:
            continue
        try:
            if parts[0] == "enable" and len(parts) == 2:
                enable = float(parts[1])
            elif parts[0] == "wake_end" and len(parts) == 2:
                wake_end = float(parts[1])
            elif parts[0] == "read" and len(parts) == 5 and parts[3] in ("low", "high"):
                reads.append((int(parts[1]), int(parts[2]), parts[3], float(parts[4])))
            else:
                raise ValueError
        except ValueError:
            raise RecordError(f"garbled record line: {line!r}") from None
    if enable is None or wake_end is None or not reads:
        raise RecordError("records lack the enable, the wake-up end or the reads")
    if [read[0] for read in reads] != list(range(len(reads))):
        raise RecordError("reads are not numbered in order")
    return enable, wake_end, reads


def read_waves(text, rows):
    """wrdata columns by name (v(...) stripped), checked for shape and order."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise RecordError("no waveform rows")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in lines[0]]
    needed = ["time", *WAVES] + [f"{kind}{row}" for row in rows for kind in ("wl", "vddr")]
    missing = [name for name in needed if name not in names]
    if missing:
        raise RecordError(f"waveforms lack {missing}")
    try:
        data = np.array([[float(value) for value in fields] for fields in lines[1:]])
    except ValueError:
        raise RecordError("garbled waveform row") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RecordError("waveform rows differ in length from the header")
    if not np.all(np.isfinite(data)):
        raise RecordError("waveforms hold NaN or infinity")
    waves = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(waves["time"]) <= 0):
        raise RecordError("time does not increase")
    return waves


# ---------------------------------------------------------------- measures

def crossing(time, signal, level, direction, after, before=None):
    """First crossing of level in the direction after a time, interpolated."""
    if direction == "rise":
        hits = (signal[:-1] < level) & (signal[1:] >= level)
    elif direction == "fall":
        hits = (signal[:-1] > level) & (signal[1:] <= level)
    else:
        raise ValueError(direction)
    hits &= time[1:] > after
    found = np.flatnonzero(hits)
    if found.size == 0:
        raise RecordError(f"no {direction} through {level:.4g} V after {after:.4g} s")
    index = found[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    instant = float(time[index] + fraction * (time[index + 1] - time[index]))
    if before is not None and instant > before:
        raise RecordError(f"{direction} through {level:.4g} V at {instant:.4g} s, after {before:.4g} s")
    return instant


def value_at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise RecordError(f"{instant:.4g} s lies outside the record")
    return float(np.interp(instant, time, signal))


def inside(time, signal, start, stop):
    chosen = (time >= start) & (time <= stop)
    if not chosen.any():
        raise RecordError(f"no samples between {start:.4g} and {stop:.4g} s")
    return signal[chosen]


def signed_extreme(values):
    """The value of largest size, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise RecordError("no values")
    return float(values[np.argmax(np.abs(values))])


# ---------------------------------------------------------------- figures

def read_figures(waves, row, edge):
    """Timing and droop of one read, from the clock edge that powers it."""
    time = waves["time"]
    clock = crossing(time, waves["clk"], waves["vdd"][0] / 2, "rise", edge - CLOCK_SLACK_S,
                     edge + CLOCK_SLACK_S)
    supply = value_at(time, waves["vdd"], clock)
    half = supply / 2
    cycle_end = edge + PERIOD_S
    line, row_supply = waves[f"wl{row}"], waves[f"vddr{row}"]

    opens = crossing(time, line, half, "rise", clock, cycle_end)
    closes = crossing(time, line, half, "fall", opens, cycle_end)
    sense = crossing(time, waves["sae"], half, "rise", clock, cycle_end)
    rise_low = crossing(time, line, RISE_LOW * supply, "rise", clock, cycle_end)
    rise_high = crossing(time, line, RISE_HIGH * supply, "rise", rise_low, cycle_end)
    periphery = value_at(time, waves["vddp"], clock)
    reference_up = crossing(time, waves["vddrf"], WAKE_LEVEL * periphery, "rise", clock, cycle_end)

    vdd = inside(time, waves["vdd"], opens, closes)
    gap = inside(time, waves["vddrf"], opens, closes) - inside(time, row_supply, opens, closes)
    return {
        "wl_open_after_clk_ns": (opens - clock) * 1e9,
        "wl_pulse_ns": (closes - opens) * 1e9,
        "wl_rise_ns": (rise_high - rise_low) * 1e9,
        "sae_after_wl_close_ns": (sense - closes) * 1e9,
        "vddrf_up_after_clk_ns": (reference_up - clock) * 1e9,
        "vddp_droop_mv": float(np.max(inside(time, waves["vdd"] - waves["vddp"], clock, cycle_end))) * 1e3,
        "droop_vddr_mv": float(np.max(vdd - inside(time, row_supply, opens, closes))) * 1e3,
        "droop_vddrf_mv": float(np.max(vdd - inside(time, waves["vddrf"], opens, closes))) * 1e3,
        "droop_gap_mv": signed_extreme(gap) * 1e3,
    }


def wake_figures(waves, enable_s, wake_end_s, rows):
    time = waves["time"]
    supply = waves["vdd"][0]
    enable = crossing(time, waves["en_read"], supply / 2, "rise", enable_s - CLOCK_SLACK_S,
                      enable_s + CLOCK_SLACK_S)
    supplies = [waves["vddrf"]] + [waves[f"vddr{row}"] for row in rows]
    return {
        "vddp_wake_ns": (crossing(time, waves["vddp"], WAKE_LEVEL * supply, "rise", enable, wake_end_s)
                         - enable) * 1e9,
        "idle_release_ns": (crossing(time, waves["idle"], RELEASE_LEVEL * supply, "fall", enable, wake_end_s)
                            - enable) * 1e9,
        "vddr_wake_glitch_mv": max(float(np.max(inside(time, node, enable, wake_end_s)))
                                   for node in supplies) * 1e3,
        "sae_wake_glitch_mv": float(np.max(inside(time, waves["sae"], enable, wake_end_s))) * 1e3,
    }


# Worst over the reads: each figure's side that its bound would judge.
WORST = {
    "wl_open_after_clk_ns": max,
    "wl_rise_ns": max,
    "sae_after_wl_close_ns": min,
    "vddrf_up_after_clk_ns": max,
    "vddp_droop_mv": max,
    "droop_vddrf_mv": max,
}


def figures(records_text, waves_text):
    enable, wake_end, reads = read_records(records_text)
    rows = sorted({row for _, row, _, _ in reads})
    waves = read_waves(waves_text, rows)
    each = [(level, read_figures(waves, row, edge)) for _, row, level, edge in reads]
    levels = {level for level, _ in each}
    if levels != {"low", "high"}:
        raise RecordError(f"reads cover input levels {sorted(levels)}, not low and high")

    result = wake_figures(waves, enable, wake_end, rows)
    for name, pick in WORST.items():
        result[name] = pick(found[name] for _, found in each)
    pulses = [found["wl_pulse_ns"] for _, found in each]
    result["wl_pulse_ns"] = min(pulses)
    result["wl_pulse_max_ns"] = max(pulses)
    low = [found for level, found in each if level == "low"]
    high = [found for level, found in each if level == "high"]
    result["droop_vddr_mv"] = max(found["droop_vddr_mv"] for found in low)
    result["droop_gap_mv"] = signed_extreme([found["droop_gap_mv"] for found in low])
    result["droop_gap_high_mv"] = signed_extreme([found["droop_gap_mv"] for found in high])
    return result


# ---------------------------------------------------------------- entry

def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(argv) not in (1, 3):
        print("usage: read_timing_post.py [RECORDS WAVES]", file=sys.stderr)
        return 2
    records, waves = argv[1:] if len(argv) == 3 else (
        os.path.join(folder, "read_timing.txt"), os.path.join(folder, "read_timing_waves.txt"))
    log = os.path.join(folder, "run.log")
    try:
        if len(argv) == 1 and os.path.exists(log):
            with open(log, errors="replace") as handle:
                check_log(handle.read())
        with open(records) as handle:
            records_text = handle.read()
        with open(waves) as handle:
            waves_text = handle.read()
        found = figures(records_text, waves_text)
    except (OSError, RecordError) as error:
        print(f"read_timing_post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
