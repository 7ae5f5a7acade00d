#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# run_times.py  CPU and wall time of each bench's runs                #
# ------------------------------------------------------------------ #
"""Usage: run_times.py FOLDER. Sums, for every bench under FOLDER
(CONFIG/spec/BENCH/RUN/), the analysis CPU time that ngspice printed
in each run's log and the wall time between the run's command file and
its log, for decks and command benches alike. A run with no CPU line is
counted by its wall time and marked."""

import pathlib
import re
import sys

CPU_LINE = re.compile(r"^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.M)


def run_cpu_seconds(log_text):
    """Analysis CPU time of one run: the sum of every line that ngspice
    printed, or None when it printed none."""
    found = [float(value) for value in CPU_LINE.findall(log_text)]
    return sum(found) if found else None


def bench_times(folder):
    """{(config, bench): [(run, cpu or None, wall)]} from a sign-off tree."""
    table = {}
    commands = sorted(pathlib.Path(folder).glob("*/spec/*/*/run.log.cmd"))
    commands += sorted(pathlib.Path(folder).glob("*/spec/*/*/command.log.cmd"))
    for command in commands:
        log = command.with_name(command.name[:-len(".cmd")])
        if not log.exists():
            continue
        wall = max(log.stat().st_mtime - command.stat().st_mtime, 0.0)
        cpu = run_cpu_seconds(log.read_text(errors="replace"))
        key = (command.parents[3].name, command.parents[1].name)
        table.setdefault(key, []).append((command.parent.name, cpu, wall))
    return table


def report(table):
    lines = []
    total_cpu = 0.0
    for (config, bench), runs in sorted(table.items()):
        cpu = sum(run_cpu if run_cpu is not None else wall for _, run_cpu, wall in runs)
        wall = sum(wall for _, _, wall in runs)
        unmarked = sum(1 for _, run_cpu, _ in runs if run_cpu is None)
        note = f"  ({unmarked} without a CPU line, counted by wall time)" if unmarked else ""
        longest = max(runs, key=lambda run: run[2])
        lines.append(f"{config:10s} {bench:10s} {len(runs):3d} runs  {cpu:8.0f} s CPU"
                     f"  {wall:8.0f} s wall, longest {longest[2]:6.0f} s ({longest[0]}){note}")
        total_cpu += cpu
    lines.append(f"{'all':10s} {'':10s} {sum(len(runs) for runs in table.values()):3d} runs"
                 f"  {total_cpu:8.0f} s CPU")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: run_times.py FOLDER", file=sys.stderr)
        return 2
    table = bench_times(argv[1])
    if not table:
        print(f"run_times: no bench runs under {argv[1]}", file=sys.stderr)
        return 1
    print(report(table))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
