#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# sample_read.py  settles the sample, then reads it per point         #
# ------------------------------------------------------------------ #
"""Usage: sample_read.py [--jobs N] [--slots=DIR] [--points 0,4].

Runs in $SIGNOFF_DIR. The sample bench's deck settles the loose sample
at all seven points, then benches/sample_read.sp reads the settled levels
through the array once for each point, each in its own ngspice process
with the run's header, seed and netlist. Every ngspice process takes one
of N slot locks in DIR, so that runs sharing DIR share N cores. The
records of all decks go to records.txt, tagged with their point, and
benches/sample_read_post.py prints their figures."""

import argparse
import concurrent.futures
import contextlib
import fcntl
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import threading
import time

import sample_read_post

ROOT = pathlib.Path(__file__).resolve().parents[1]
SETTLE_DECK = ROOT / "benches" / "sample.sp"
READ_DECK = ROOT / "benches" / "sample_read.sp"
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
              "set ngbehavior=hsa"]
READ_TAGS = ("read", "draw", "sense", "row", "bit", "bitlines", "read_done")
POLL_SECONDS = 2.0

# An operating point that failed and went on as a transient
FALLBACK = re.compile(r"transient op started|source stepping failed", re.IGNORECASE)


class RunError(Exception):
    pass


# ---------------------------------------------------------------- decks

def deck_body(path):
    """A deck less its title line, with $ROOT and $PDK_ROOT filled in."""
    lines = pathlib.Path(path).read_text().split("\n")
    body = "\n".join(lines[1:])
    body = body.replace("$ROOT", str(ROOT))
    return body.replace("$PDK_ROOT", os.environ["PDK_ROOT"])


def point_header(header, temp, vdd):
    """The run's header with the point's temperature and supply. The
    seed and every model line stay, so the mismatch draws do too."""
    text, temps = re.subn(r"(?m)^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", header)
    text, supplies = re.subn(r"(?m)^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise RunError(f"the header holds {temps} .temp and {supplies} vdd lines, expected one each")
    return text


def targets(settled, half):
    """.param lines of every array cell's settled level against VSS."""
    lines = ["* settled levels of one point, written by benches/sample_read.py"]
    for (group, cell), offset in sorted(settled.items()):
        lines.append(f".param target_{group}_{cell} = {half + offset:.12g}")
    return "\n".join(lines) + "\n"


def write_deck(folder, title, header_path, netlist_path, body):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    deck = folder / "deck.sp"
    deck.write_text(f"* {title}\n.include {header_path}\n.include {netlist_path}\n{body}\n")
    return deck


# ---------------------------------------------------------------- settled records

def settle_points(text):
    """(point, temp, vdd) from the 'point' lines of the sample bench."""
    found = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == "point":
            if len(parts) != 5:
                raise RunError(f"garbled 'point' line: {line!r}")
            found.append((int(parts[1]), float(parts[2]), float(parts[3])))
    if [point for point, _, _ in found] != list(range(len(found))) or not found:
        raise RunError(f"points {[point for point, _, _ in found]} in the settled records")
    return found


def settled_levels(text, point, size=256):
    """{(group, cell): settled X - VREF} of one point."""
    levels = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != "settled":
            continue
        if len(parts) != 5:
            raise RunError(f"garbled 'settled' line: {line!r}")
        if int(float(parts[1])) == point:
            levels[(int(float(parts[2])), int(float(parts[3])))] = float(parts[4])
    if len(levels) != size:
        raise RunError(f"{len(levels)} settled levels at point {point}, expected {size}")
    return levels


def tagged(text, point):
    """A read deck's records with the point inserted after each tag."""
    lines = []
    for line in text.splitlines():
        parts = line.split()
        if not parts:
            continue
        if parts[0] not in READ_TAGS:
            raise RunError(f"unknown record at point {point}: {line!r}")
        lines.append(" ".join([parts[0], str(point), *parts[1:]]))
    return lines


# ---------------------------------------------------------------- processes

def first_waiter(queue):
    """The oldest ticket of a live process; tickets of dead ones go."""
    for ticket in sorted(queue.iterdir()):
        try:
            os.kill(int(ticket.name.split("-")[1]), 0)
        except ProcessLookupError:
            ticket.unlink(missing_ok=True)
            continue
        return ticket.name
    return None


def free_slot(folder, count):
    for index in range(count):
        handle = open(folder / f"slot{index}.lock", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


@contextlib.contextmanager
def slot(folder, count):
    """Hold one of count lock files in folder while an ngspice runs.
    Waiters take the slots in the order in which they asked."""
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    ticket = queue / f"{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    ticket.touch()
    handle = None
    try:
        while handle is None:
            if first_waiter(queue) == ticket.name:
                handle = free_slot(folder, count)
            if handle is None:
                time.sleep(POLL_SECONDS)
        ticket.unlink()
        yield
    finally:
        ticket.unlink(missing_ok=True)
        if handle is not None:
            fcntl.flock(handle, fcntl.LOCK_UN)
            handle.close()


def simulate(deck, slots, count):
    """Run one deck in its folder; the log's text, or RunError. The
    process's CPU time goes to the end of its log."""
    folder = deck.parent
    log = folder / "run.log"
    with slot(slots, count):
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with open(log, "a") as handle:
        handle.write(f"ngspice cpu time (seconds) = {cpu:.1f}\n")
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise RunError(f"ngspice exited with {process.returncode} in {folder}")
    found = FALLBACK.search(text)
    if found:
        raise RunError(f"operating point fell back to a transient in {folder} ('{found.group(0)}')")
    if re.search(r"(?m)^Error", text):
        raise RunError(f"ngspice error in {folder}: {re.search(r'(?m)^Error.*$', text).group(0)}")
    return text


# ---------------------------------------------------------------- entry

def run(folder, jobs, slots, only_points=None):
    header_path = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    header = header_path.read_text()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "")

    # settling, the sample bench's own deck
    settle = write_deck(folder / "settle", f"sample_read settle, {corner} sample {seed}",
                        header_path, netlist_path, deck_body(SETTLE_DECK))
    simulate(settle, slots, jobs)
    settle_text = (folder / "settle" / "records.txt").read_text()
    points = settle_points(settle_text)
    if only_points is not None:
        points = [entry for entry in points if entry[0] in only_points]

    # one read deck a point, side by side
    decks = {}
    for point, temp, vdd in points:
        place = folder / f"read{point}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "header.spice").write_text(point_header(header, temp, vdd))
        (place / "targets.spice").write_text(targets(settled_levels(settle_text, point), vdd / 2))
        decks[point] = write_deck(place, f"sample_read point {point}, {temp:g} C, {vdd:g} V,"
                                         f" {corner} sample {seed}",
                                  place / "header.spice", netlist_path, deck_body(READ_DECK))
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {pool.submit(simulate, deck, slots, jobs): point for point, deck in decks.items()}
        for future in concurrent.futures.as_completed(futures):
            try:
                future.result()
            except RunError as error:
                failures.append(str(error))

    # records of every deck, a failed point leaving its lines out
    lines = [settle_text.rstrip("\n")]
    for point in sorted(decks):
        records = decks[point].parent / "records.txt"
        if records.exists():
            lines.extend(tagged(records.read_text(), point))
    (folder / "records.txt").write_text("\n".join(lines) + "\n")
    if failures:
        raise RunError("; ".join(sorted(failures)))


def main(argv):
    parser = argparse.ArgumentParser(prog="sample_read.py")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--slots", default="", help="folder of slot locks shared between runs")
    parser.add_argument("--points", default="", help="comma-separated points to read")
    options = parser.parse_args(argv[1:])
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    only = {int(part) for part in options.points.split(",")} if options.points else None
    try:
        with tempfile.TemporaryDirectory() as private:
            slots = pathlib.Path(options.slots).resolve() if options.slots else pathlib.Path(private)
            run(folder, options.jobs, slots, only)
    except (OSError, KeyError, RunError) as error:
        print(f"sample_read: {error}", file=sys.stderr)
        return 1
    return sample_read_post.main(["sample_read_post.py", str(folder / "records.txt")])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
