#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# sample_read_generate.py  writes the array read's row holds          #
# ------------------------------------------------------------------ #
"""Usage: sample_read_generate.py [--check]. Writes
benches/sample_read_holds.spice; --check fails when the committed file
differs."""

import pathlib
import sys

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import generate  # noqa: E402

ROWS = generate.ROWS
COLUMNS = generate.COLUMNS
HOLD_SIEMENS = 1e-6
RELEASE_LEAD_NS = 15.0
NAME = "sample_read_holds.spice"


def release_ns(row):
    """Release of a row's holds, before READ rises for that row."""
    return generate.rising_edge_ns(generate.read_cycle(row)) - RELEASE_LEAD_NS


def holds():
    lines = [generate.BANNER.format(name=f"{NAME}  settled-level holds of the array")
             .replace("benches/generate.py", "benches/sample_read_generate.py").rstrip("\n"), ""]
    lines.append("* ---------------------------------------------------------- row controls")
    lines.append(f"* v(hold<r>) siemens, {HOLD_SIEMENS:g} S through the operating point and released")
    lines.append(f"* {RELEASE_LEAD_NS:g} ns before READ rises for row r, so that every X is free before")
    lines.append("* its own row supply rises and takes its power-up kick as in the product.")
    for row in range(ROWS):
        release = release_ns(row)
        lines.append(f"ihold{row} 0 hold{row} pwl(0 {HOLD_SIEMENS:g} {release:.2f}n {HOLD_SIEMENS:g}"
                     f" {release + generate.EDGE_NS:.2f}n 0)")
        lines.append(f"rhold{row} hold{row} 0 1")
    lines.append("")
    lines.append("* ---------------------------------------------------------- holds")
    lines.append("* Each X of the array is held to the parameter target_<c>_<r>, its")
    lines.append("* settled level against VSS, which the point's targets file defines.")
    for column in range(COLUMNS):
        for row in range(ROWS):
            node = f"xarr.xcol{column}.xcell{row}.x"
            lines.append(f"bh{column}_{row} 0 {node} i = v(hold{row}) *"
                         f" ({{target_{column}_{row}}} - v({node}))")
    lines.append("")
    return "\n".join(lines)


def main(argv):
    path = BENCHES / NAME
    text = holds()
    if "--check" in argv[1:]:
        if not path.exists() or path.read_text() != text:
            print(f"sample_read_generate.py: out of date: {NAME}", file=sys.stderr)
            return 1
        return 0
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
