# ------------------------------------------------------------------ #
# test_read_timing.py  read timing post on known waveforms            #
# ------------------------------------------------------------------ #

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import read_timing_post as post  # noqa: E402
from phekey_post import RecordError  # noqa: E402

SUPPLY = 1.8
RECORDS = "enable 20.3e-9\nwake_end 110e-9\nread 0 0 low 120e-9\nread 1 1 high 160e-9\n"

# ---------------------------------------------------------------- known case
# Piecewise-linear waves in ns and V. Read 0 (inputs low) powers at 120 ns,
# read 1 (inputs high) at 160 ns; each edge is linear, so every crossing
# has an exact answer.
FIRST = {"edge": 120.0, "open": (121.9, 122.1), "close": (124.0, 124.2), "sense": (124.5, 124.7),
         "up": (120.5, 120.9), "dip": 123.0, "row": 1.77, "reference": 1.78, "periphery": 1.75}
SECOND = {"edge": 160.0, "open": (162.4, 162.8), "close": (165.0, 165.2), "sense": (165.4, 165.6),
          "up": (160.5, 161.1), "dip": 163.5, "row": 1.79, "reference": 1.775, "periphery": 1.77}
KNOWN = {
    "vddp_wake_ns": 9.9,
    "idle_release_ns": 19.0,
    "vddr_wake_glitch_mv": 45.0,
    "sae_wake_glitch_mv": 40.0,
    "wl_open_after_clk_ns": 2.6,
    "wl_rise_ns": 0.32,
    "sae_after_wl_close_ns": 0.4,
    "vddrf_up_after_clk_ns": 1.094,
    "vddp_droop_mv": 50.0,
    "droop_vddrf_mv": 25.0,
    "wl_pulse_ns": 2.1,
    "wl_pulse_max_ns": 2.5,
    "droop_vddr_mv": 30.0,
    "droop_gap_mv": 10.0,
    "droop_gap_high_mv": -15.0,
}


def pulse(low, high, rise, fall):
    return [(rise[0], low), (rise[1], high), (fall[0], high), (fall[1], low)]


def read_waves(read, row_name):
    edge, dip = read["edge"], read["dip"]
    supplies = {
        row_name: [(read["up"][0], 0.0), (read["up"][1], SUPPLY), (dip - 0.5, SUPPLY), (dip, read["row"]),
                   (dip + 0.5, SUPPLY), (dip + 1.0, SUPPLY), (edge + 20.5, SUPPLY), (edge + 20.9, 0.0)],
        "vddrf": [(read["up"][0], 0.0), (read["up"][1], SUPPLY), (dip - 0.5, SUPPLY),
                  (dip, read["reference"]), (dip + 0.5, SUPPLY), (dip + 1.0, 1.798),
                  (dip + 1.5, SUPPLY), (edge + 20.5, SUPPLY), (edge + 20.9, 0.0)],
        "vddp": [(edge + 4.5, SUPPLY), (edge + 5.0, read["periphery"]), (edge + 5.5, SUPPLY)],
    }
    line = pulse(0.0, SUPPLY, read["open"], read["close"])
    sense = pulse(0.0, SUPPLY, read["sense"], (edge + 10.0, edge + 10.2)) if read["sense"] else []
    return supplies, line, sense


def waves_text(first=FIRST, second=SECOND):
    """wrdata text of the known case, on the union of its breakpoints."""
    rows = {0: first, 1: second}
    points = {
        "clk": [(0, 0.0)] + [p for edge in (100.0, 120.0, 140.0, 160.0)
                             for p in pulse(0.0, SUPPLY, (edge - 0.05, edge + 0.05), (edge + 9.95, edge + 10.05))],
        "en_read": [(0, 0.0), (20.25, 0.0), (20.35, SUPPLY)],
        "vdd": [(0, SUPPLY)],
        "vddp": [(0, 0.0), (20.3, 0.0), (30.3, SUPPLY)],
        "idle": [(0, SUPPLY), (30.3, SUPPLY), (40.3, 0.0)],
        "sae": [(0, 0.0), (24.0, 0.0), (25.0, 0.04), (26.0, 0.0)],
        "wlr": [(0, 0.0)],
        "vddrf": [(0, 0.0), (24.0, 0.0), (25.0, 0.02), (26.0, 0.0)],
        "wl0": [(0, 0.0)],
        "vddr0": [(0, 0.0), (24.0, 0.0), (25.0, 0.045), (26.0, 0.0)],
        "wl1": [(0, 0.0)],
        "vddr1": [(0, 0.0), (24.0, 0.0), (25.0, 0.03), (26.0, 0.0)],
    }
    for row, read in rows.items():
        supplies, line, sense = read_waves(read, f"vddr{row}")
        for name, wave in supplies.items():
            points[name] += wave
        points[f"wl{row}"] += line
        points["sae"] += sense
    stop = 181.0
    for wave in points.values():
        if wave[-1][0] < stop:
            wave.append((stop, wave[-1][1]))
    grid = sorted({round(t, 6) for wave in points.values() for t, _ in wave if t <= stop})
    names = list(points)
    lines = [" time " + " ".join(f"v({name})" for name in names)]
    columns = [np.interp(grid, [t for t, _ in points[n]], [v for _, v in points[n]]) for n in names]
    for index, instant in enumerate(grid):
        values = " ".join(f"{column[index]:.10e}" for column in columns)
        lines.append(f" {instant * 1e-9:.10e} {values}")
    return "\n".join(lines) + "\n"


def swapped(read, **changes):
    changed = dict(read)
    changed.update(changes)
    return changed


# ---------------------------------------------------------------- known answers

def test_known_case_file_is_current():
    assert (CASES / "read_timing_known_waves.txt").read_text() == waves_text()
    assert (CASES / "read_timing_known_records.txt").read_text() == RECORDS


def test_known_answers():
    found = post.figures(RECORDS, (CASES / "read_timing_known_waves.txt").read_text())
    assert set(found) == set(KNOWN)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, abs=1e-6), name


def test_worst_taken_from_either_read():
    # the same figures with the worse value on read 0 instead of read 1
    first = swapped(FIRST, open=(122.4, 122.8), close=(125.0, 125.2), sense=(125.4, 125.6),
                    up=(120.5, 121.1), reference=1.775)
    second = swapped(SECOND, open=(161.9, 162.1), close=(164.0, 164.2), sense=(164.5, 164.7),
                     up=(160.5, 160.9), reference=1.78)
    found = post.figures(RECORDS, waves_text(first, second))
    assert found["wl_open_after_clk_ns"] == pytest.approx(2.6, abs=1e-6)
    assert found["wl_rise_ns"] == pytest.approx(0.32, abs=1e-6)
    assert found["sae_after_wl_close_ns"] == pytest.approx(0.4, abs=1e-6)
    assert found["vddrf_up_after_clk_ns"] == pytest.approx(1.094, abs=1e-6)
    assert found["wl_pulse_ns"] == pytest.approx(2.1, abs=1e-6)
    assert found["wl_pulse_max_ns"] == pytest.approx(2.5, abs=1e-6)
    assert found["droop_vddrf_mv"] == pytest.approx(25.0, abs=1e-6)
    assert found["droop_gap_mv"] == pytest.approx(5.0, abs=1e-6)


def test_periphery_droop_from_either_read():
    found = post.figures(RECORDS, waves_text(swapped(FIRST, periphery=1.77), swapped(SECOND, periphery=1.75)))
    assert found["vddp_droop_mv"] == pytest.approx(50.0, abs=1e-6)


def test_sense_while_word_line_open_is_negative():
    found = post.figures(RECORDS, waves_text(swapped(FIRST, sense=(122.4, 122.6))))
    assert found["sae_after_wl_close_ns"] == pytest.approx(-1.6, abs=1e-6)


def test_signed_extreme_keeps_sign():
    assert post.signed_extreme([0.003, -0.004, 0.001]) == -0.004
    assert post.signed_extreme([-0.003, 0.004, -0.001]) == 0.004


def test_crossing_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert post.crossing(time, signal, 0.5, "rise", -1.0) == pytest.approx(0.5)
    assert post.crossing(time, signal, 0.5, "fall", -1.0) == pytest.approx(2.5)
    with pytest.raises(RecordError):
        post.crossing(time, signal, 0.5, "rise", 1.0)
    with pytest.raises(RecordError):
        post.crossing(time, signal, 0.5, "fall", -1.0, before=2.0)


# ---------------------------------------------------------------- failures

def test_sense_that_never_fires_fails():
    first = swapped(FIRST, sense=None)
    with pytest.raises(RecordError):
        post.figures(RECORDS, waves_text(first))


def test_word_line_that_never_closes_in_its_cycle_fails():
    second = swapped(SECOND, close=(181.5, 181.7))
    with pytest.raises(RecordError):
        post.figures(RECORDS, waves_text(second=second))


def test_garbled_waves_fail():
    with pytest.raises(RecordError):
        post.figures(RECORDS, (CASES / "read_timing_garbled_waves.txt").read_text())


def test_missing_column_fails():
    text = waves_text().replace("v(sae)", "v(saeb)")
    with pytest.raises(RecordError):
        post.figures(RECORDS, text)


def test_nan_fails():
    lines = waves_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " nan"
    with pytest.raises(RecordError):
        post.figures(RECORDS, "\n".join(lines))


@pytest.mark.parametrize("records", [
    "",
    RECORDS.replace("wake_end 110e-9\n", ""),
    RECORDS.replace("read 1 1 high 160e-9\n", ""),
    RECORDS.replace("high", "mid"),
    RECORDS.replace("120e-9", "120e-9 extra"),
])
def test_incomplete_records_fail(records):
    with pytest.raises(RecordError):
        post.figures(records, waves_text())


def test_missing_files_and_fallback_log_fail(tmp_path):
    script = ROOT / "benches" / "read_timing_post.py"
    result = subprocess.run([sys.executable, str(script)], cwd=tmp_path, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 1 and result.stdout == ""
    (tmp_path / "read_timing.txt").write_text(RECORDS)
    (tmp_path / "read_timing_waves.txt").write_text(waves_text())
    (tmp_path / "run.log").write_text("Note: transient op started\n")
    result = subprocess.run([sys.executable, str(script)], cwd=tmp_path, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 1 and result.stdout == ""
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 10\n")
    result = subprocess.run([sys.executable, str(script)], cwd=tmp_path, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0
    assert "sae_after_wl_close_ns = 0.4\n" in result.stdout


# ---------------------------------------------------------------- deck

def test_deck_is_current():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "make_read_timing.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
