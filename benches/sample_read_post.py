#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# sample_read_post.py  figures of the sample read through the array   #
# ------------------------------------------------------------------ #
"""Usage: sample_read_post.py [RECORDS]; RECORDS defaults to
$SIGNOFF_DIR/records.txt. Prints the figures and writes the cells that
changed to trace.txt beside the records."""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from phekey_post import RecordError, keyed, records, scalar  # noqa: E402

REFERENCE = (27.0, 1.8)
DRAW_TOLERANCE = 1e-9
RAIL_SHARE = 0.1

# The deck's value for a measure that found nothing. Bitlines and Q may
# lie a few mV below VSS, so only this exact value marks a missing one.
SENTINEL = -1.0


# ---------------------------------------------------------------- one point

def one(rows, point, tag):
    found = [row for row in rows if row["point"] == point]
    if len(found) != 1:
        raise RecordError(f"{len(found)} '{tag}' records at point {point}, expected one")
    return found[0]


def by_row(rows, point, tag, count):
    table = {}
    for row in rows:
        if row["point"] == point:
            index = int(row["row"])
            if index in table:
                raise RecordError(f"'{tag}' record for row {index} at point {point} printed twice")
            table[index] = row
    if sorted(table) != list(range(count)):
        raise RecordError(f"'{tag}' records for rows {sorted(table)} at point {point},"
                          f" expected 0 to {count - 1}")
    return table


def delivered_bits(text, point, supply, size, rows):
    """{(column, row): bit} of one point's read, with its bitlines."""
    senses = by_row(records(text, "sense", ["point", "row", "t"]), point, "sense", rows)
    powered = by_row(records(text, "row", ["point", "row", "vddr"]), point, "row", rows)
    for row in range(rows):
        if senses[row]["t"] == SENTINEL or not senses[row]["t"] > 0:
            raise RecordError(f"no sense enable for row {row} at point {point}")
        if powered[row]["vddr"] < 0.9 * supply:
            raise RecordError(f"row supply {powered[row]['vddr']:.3f} V at the sense enable of"
                              f" row {row}, point {point}: the row was not powered")
    bits = keyed([row for row in records(text, "bit", ["point", "group", "cell", "q"])
                  if row["point"] == point], size, "bit")
    lines = keyed([row for row in records(text, "bitlines", ["point", "group", "cell", "bl", "blr"])
                   if row["point"] == point], size, "bitlines")
    values, gaps = {}, {}
    for key, row in bits.items():
        q = row["q"]
        if q == SENTINEL:
            raise RecordError(f"no delivered bit for {key} at point {point}")
        if RAIL_SHARE * supply < q < (1 - RAIL_SHARE) * supply:
            raise RecordError(f"Q of {key} at point {point} is {q:.3f} V, at neither rail")
        values[key] = 1 if q > supply / 2 else 0
        if SENTINEL in (lines[key]["bl"], lines[key]["blr"]):
            raise RecordError(f"no bitline values for {key} at point {point}")
        gaps[key] = lines[key]["bl"] - lines[key]["blr"]
    return values, gaps


def draws(text, point):
    found = {}
    for row in records(text, "draw", ["point", "index", "value"]):
        if row["point"] == point:
            index = int(row["index"])
            if index in found:
                raise RecordError(f"draw {index} printed twice at point {point}")
            found[index] = row["value"]
    if not found:
        raise RecordError(f"no mismatch draws printed at point {point}")
    return found


# ---------------------------------------------------------------- figures

def read_figures(text, size=256, rows=16):
    """Figures of the delivered bits against the 27 C, 1.8 V reading and
    against each cell's settled side, and the trace of the changes.

    The settled records are the sample bench's (each X against VREF),
    and each point's read is tagged with its point. Every point must
    have been read, at the settled point's temperature and supply, with
    the same mismatch draws of the read path as point 0."""
    count = int(scalar(text, "points"))
    table = records(text, "point", ["point", "temp", "vdd", "own"])
    points = {int(row["point"]): row for row in table}
    if len(table) != count or sorted(points) != list(range(count)) or count < 2:
        raise RecordError(f"points {sorted(points)} printed, expected 0 to {count - 1}")
    if (points[0]["temp"], points[0]["vdd"]) != REFERENCE:
        raise RecordError(f"point 0 is {points[0]['temp']:g} C, {points[0]['vdd']:g} V,"
                          " not the 27 C, 1.8 V reference")
    own = [point for point, row in points.items() if row["own"] == 1]
    if len(own) != 1:
        raise RecordError(f"{len(own)} points flagged as the corner's own, expected one")
    nodes = records(text, "settled", ["point", "group", "cell", "dx"])
    holds = records(text, "hold", ["point", "group", "cell", "drop"])
    reads = records(text, "read", ["point", "temp", "vdd"])
    finished = records(text, "read_done", ["point"])
    settled, delivered, gaps, signs = {}, {}, {}, {}
    reference_draws = None
    for point, row in points.items():
        read = one(reads, point, "read")
        one(finished, point, "read_done")
        if abs(read["temp"] - row["temp"]) > 0.01 or abs(read["vdd"] - row["vdd"]) > 0.01 * row["vdd"]:
            raise RecordError(f"point {point} was read at {read['temp']:g} C, {read['vdd']:.4g} V,"
                              f" not {row['temp']:g} C, {row['vdd']:g} V")
        settled[point] = {key: value["dx"] for key, value in
                          keyed([node for node in nodes if node["point"] == point],
                                size, "settled").items()}
        delivered[point], gaps[point] = delivered_bits(text, point, row["vdd"], size, rows)
        signs[point] = {}
        for key, hold in keyed([hold for hold in holds if hold["point"] == point], size, "hold").items():
            if hold["drop"] == 0:
                raise RecordError(f"no current through the hold of {key} at point {point}")
            signs[point][key] = 1 if hold["drop"] > 0 else 0
        found = draws(text, point)
        if reference_draws is None:
            reference_draws = found
        elif sorted(found) != sorted(reference_draws) or any(
                abs(found[index] - reference_draws[index]) > DRAW_TOLERANCE for index in found):
            raise RecordError(f"the mismatch draws of point {point} differ from point 0's,"
                              " so the points did not read one die")
    figures = {}
    delivered_flipped, settled_flipped = set(), set()
    against = 0
    least = math.inf
    trace = []
    for point in sorted(points):
        changed = {key for key in delivered[0] if delivered[point][key] != delivered[0][key]}
        moved = {key for key in settled[0] if (settled[point][key] > 0) != (settled[0][key] > 0)}
        wrong = {key for key in delivered[point] if delivered[point][key] != (settled[point][key] > 0)}
        delivered_flipped |= changed
        settled_flipped |= moved
        against += len(wrong)
        for key in wrong:
            least = min(least, abs(settled[point][key]))
        if point:
            figures[f"delivered_flips_p{point}"] = len(changed)
            figures[f"settled_flips_p{point}"] = len(moved)
        figures[f"ones_share_p{point}"] = sum(delivered[point].values()) / size
        figures[f"against_settled_p{point}"] = len(wrong)
        for key in sorted(changed | wrong):
            kind = "flip" if key in changed else "wrong"
            if key in changed and key in wrong:
                kind = "flip,wrong"
            trace.append(f"{kind} point {point} column {key[0]} row {key[1]}"
                         f" x_ref_mv {settled[0][key] * 1e3:.3f} x_mv {settled[point][key] * 1e3:.3f}"
                         f" q_ref {delivered[0][key]} q {delivered[point][key]}"
                         f" bl_blr_mv {gaps[point][key] * 1e3:.2f}")
    sign_errors = sum((settled[point][key] > 0) != signs[point][key]
                      for point in points for key in signs[point])
    mine = own[0]
    figures = {
        "delivered_flips": len(delivered_flipped),
        "delivered_flips_pct": 100.0 * len(delivered_flipped) / size,
        "settled_flips": len(settled_flipped),
        "settled_flips_pct": 100.0 * len(settled_flipped) / size,
        "ones_share": sum(delivered[mine].values()) / size,
        "against_settled": against,
        **({"against_settled_least_mv": least * 1e3} if against else {}),
        "sign_errors": sign_errors,
        "bits_against_sign": sum(delivered[mine][key] != signs[mine][key] for key in signs[mine]),
        "least_bitline_gap_mv": min(abs(gap) for point in gaps for gap in gaps[point].values()) * 1e3,
        **figures,
    }
    return figures, trace


# ---------------------------------------------------------------- entry

def main(argv):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = pathlib.Path(argv[1]) if len(argv) > 1 else folder / "records.txt"
    try:
        figures, trace = read_figures(path.read_text())
        (path.parent / "trace.txt").write_text("".join(line + "\n" for line in trace))
    except (OSError, RecordError) as error:
        print(f"sample_read_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
