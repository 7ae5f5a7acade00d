#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# datasheet_plots.py  the datasheet's curves from bench records       #
# ------------------------------------------------------------------ #
"""Usage: datasheet_plots.py --out DIR [--settle LABEL=RECORDS ...]
[--readout LABEL=LOG ...] [--stability LABEL=RECORDS ...]. Each input is a
file that a bench run left in its run folder; each plot names its runs
in its title, and a missing or garbled input fails."""

import argparse
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import make_readout  # noqa: E402
import phekey_post  # noqa: E402
import sample_read_post  # noqa: E402

SETTLE_AXIS_MS = 0.01
READ_LINE = re.compile(
    r"^read (\d+) row (\d+) kind (\d+) expected ([01]) q ([01]) bl (\S+) blr (\S+) margin (\S+)", re.M)


# ---------------------------------------------------------------- settle

def settle_curve(text, size=256):
    """Times after enable (s) at which each cell holds its final bit,
    sorted, as the settle bench's post takes them."""
    threshold = phekey_post.scalar(text, "vref_v")
    enable_s = phekey_post.scalar(text, "enable_s")
    equilibria = phekey_post.keyed(phekey_post.records(text, "eq", ["group", "cell", "x"]), size, "eq")
    starts = phekey_post.keyed(phekey_post.records(text, "start", ["group", "cell", "x"]), size, "start")
    lasts = phekey_post.keyed(phekey_post.records(text, "last", ["group", "cell", "t", "x"]), size, "last")
    finals, start_bits, crossings = [], [], []
    for key in sorted(equilibria):
        finals.append(1 if equilibria[key]["x"] > threshold else 0)
        start_bits.append(1 if starts[key]["x"] > threshold else 0)
        last = lasts[key]["t"]
        crossings.append((None if last < 0 else last, lasts[key]["x"]))
    return sorted(phekey_post.settle_times(finals, crossings, threshold, start_bits, enable_s))


# ---------------------------------------------------------------- readout

def read_points(text):
    """(X - VREF in mV, BL - BLR in mV) of every read not at a rail."""
    points = []
    for match in READ_LINE.finditer(text):
        index, row, kind = int(match[1]), int(match[2]), int(match[3])
        if kind == 1:
            continue
        offset = make_readout.PATTERN[row] * (1 if index % 2 == 0 else -1)
        points.append((offset * 1e3, (float(match[6]) - float(match[7])) * 1e3))
    expected = 2 * sum(1 for entry in make_readout.PATTERN if entry not in (make_readout.LOW, make_readout.HIGH))
    if len(points) != expected:
        raise phekey_post.RecordError(f"{len(points)} reads off the rails, expected {expected}")
    return sorted(points)


# ---------------------------------------------------------------- stability

def stability_table(text, size=256, rows=16):
    """Rows (temp, vdd, settled changes %, delivered changes %) of points 1
    and up of a sample-read record, each against point 0."""
    figures, _ = sample_read_post.read_figures(text, size, rows)
    points = phekey_post.records(text, "point", ["point", "temp", "vdd", "own"])
    table = []
    for point in sorted(points, key=lambda row: row["point"]):
        index = int(point["point"])
        if index == 0:
            continue
        table.append((point["temp"], point["vdd"],
                      100.0 * figures[f"settled_flips_p{index}"] / size,
                      100.0 * figures[f"delivered_flips_p{index}"] / size))
    return table


# ---------------------------------------------------------------- plots

def labelled(entries):
    pairs = []
    for entry in entries or []:
        label, _, path = entry.partition("=")
        if not path:
            raise phekey_post.RecordError(f"'{entry}' is not LABEL=FILE")
        pairs.append((label, pathlib.Path(path).read_text()))
    return pairs


def plot_settle(pairs, out):
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for label, text in pairs:
        times = settle_curve(text)
        at_start = sum(1 for t in times if t == 0.0)
        later = [t * 1e3 for t in times if 0.0 < t < math.inf]
        shares = [(at_start + index + 1) / len(times) for index in range(len(later))]
        axes.step([SETTLE_AXIS_MS] + later, [at_start / len(times)] + shares, where="post", label=label)
    axes.axhline(0.95, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xscale("log")
    axes.set_xlim(left=SETTLE_AXIS_MS)
    axes.set_xlabel("time from enable (ms)")
    axes.set_ylabel("share of cells holding their final bit")
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "settle.png")
    plt.close(figure)


def plot_readout(pairs, out):
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for label, text in pairs:
        points = read_points(text)
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", linestyle="", label=label)
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("X - VREF when the word line opens (mV)")
    axes.set_ylabel("BL - BLR at SAE (mV)")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "readout.png")
    plt.close(figure)


def plot_stability(pairs, out):
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    first = True
    for label, text in pairs:
        rows = stability_table(text)
        names = [f"{temp:g} C\n{vdd:g} V" for temp, vdd, _, _ in rows]
        axes.plot(names, [row[2] for row in rows], color="grey", linewidth=0.8, linestyle="--",
                  label="settled" if first else None)
        axes.plot(names, [row[3] for row in rows], marker="s", label=f"{label} delivered")
        first = False
    axes.axhline(3, color="grey", linewidth=0.8, linestyle=":")
    axes.set_ylabel("bits changed from 27 C, 1.8 V (%)")
    axes.tick_params(axis="x", labelsize=7)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "stability.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--settle", action="append")
    parser.add_argument("--readout", action="append")
    parser.add_argument("--stability", action="append")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        if arguments.settle:
            plot_settle(labelled(arguments.settle), arguments.out)
        if arguments.readout:
            plot_readout(labelled(arguments.readout), arguments.out)
        if arguments.stability:
            plot_stability(labelled(arguments.stability), arguments.out)
    except (phekey_post.RecordError, sample_read_post.RecordError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
