# ------------------------------------------------------------------ #
# test_run_times.py  known answers of the bench time log              #
# ------------------------------------------------------------------ #

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import run_times  # noqa: E402


def make_run(folder, config, bench, run, log_text, wall):
    path = folder / config / "spec" / bench / run
    path.mkdir(parents=True)
    command = path / "run.log.cmd"
    log = path / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text(log_text)
    os.utime(command, (1000.0, 1000.0))
    os.utime(log, (1000.0 + wall, 1000.0 + wall))


def test_cpu_lines_are_summed():
    text = "x\nTotal analysis time (seconds) = 11.25\ny\nTotal analysis time (seconds) = 2.5\n"
    assert run_times.run_cpu_seconds(text) == 13.75


def test_no_cpu_line_is_none_not_zero():
    assert run_times.run_cpu_seconds("Total elapsed time (seconds) = 3\n") is None


def test_bench_table_and_longest_in_both_orders(tmp_path):
    make_run(tmp_path, "phekey", "settle", "tt_sample_1", "Total analysis time (seconds) = 10\n", 12)
    make_run(tmp_path, "phekey", "settle", "tt_sample_2", "Total analysis time (seconds) = 30\n", 40)
    make_run(tmp_path, "column", "readout", "ss_sample_1", "no line\n", 7)
    make_run(tmp_path, "column", "readout", "ss_sample_2", "no line\n", 5)
    table = run_times.bench_times(tmp_path)
    assert sorted(table) == [("column", "readout"), ("phekey", "settle")]
    text = run_times.report(table)
    settle = next(line for line in text.splitlines() if "settle" in line)
    assert "40 s CPU" in settle and "52 s wall" in settle and "(tt_sample_2)" in settle
    readout = next(line for line in text.splitlines() if "readout" in line)
    assert "12 s CPU" in readout and "(ss_sample_1)" in readout and "2 without a CPU line" in readout
    assert text.splitlines()[-1].split()[-3] == "52"


def test_empty_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "run_times.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_command_bench_counted_by_wall_time(tmp_path):
    make_run(tmp_path, "phekey", "settle", "tt_sample_1", "Total analysis time (seconds) = 10\n", 12)
    path = tmp_path / "phekey" / "spec" / "flow" / "tt"
    path.mkdir(parents=True)
    (path / "command.log.cmd").write_text("make -s flow\n")
    (path / "command.log").write_text("setup_slack_ns = 3.5\n")
    os.utime(path / "command.log.cmd", (1000.0, 1000.0))
    os.utime(path / "command.log", (1187.0, 1187.0))
    table = run_times.bench_times(tmp_path)
    assert table[("phekey", "flow")] == [("tt", None, 187.0)]
    text = run_times.report(table)
    flow = next(line for line in text.splitlines() if " flow " in line)
    assert "187 s CPU" in flow and "1 without a CPU line" in flow
    assert text.splitlines()[-1].split()[-3] == "197"
