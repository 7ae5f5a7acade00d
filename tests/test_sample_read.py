# ------------------------------------------------------------------ #
# test_sample_read.py  the array read's driver, holds and figures     #
# ------------------------------------------------------------------ #

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import sample_read as driver  # noqa: E402
import sample_read_generate as holds  # noqa: E402
import sample_read_post as post  # noqa: E402
from phekey_post import RecordError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def figures(text):
    return post.read_figures(text, size=4, rows=2)[0]


# ---------------------------------------------------------------- figures

def test_known_answer():
    found = figures(case("sample_read_four.txt"))
    # (1, 0) and (1, 1) change at 0 C, (0, 1) at 85 C: three of four cells
    assert found["delivered_flips"] == 3
    assert found["delivered_flips_pct"] == pytest.approx(75.0)
    assert found["delivered_flips_p1"] == 2 and found["delivered_flips_p2"] == 1
    # only (1, 0) changes its settled side, at 0 C
    assert found["settled_flips"] == 1
    assert found["settled_flips_pct"] == pytest.approx(25.0)
    assert found["settled_flips_p1"] == 1 and found["settled_flips_p2"] == 0
    # the corner's own point is 85 C, 1.62 V, where three bits are 1
    assert found["ones_share"] == pytest.approx(0.75)
    assert found["ones_share_p0"] == pytest.approx(0.5)
    # (1, 1) at 0 C is read 1 from 140 mV below VREF, (0, 1) at 85 C from 190 mV
    assert found["against_settled"] == 2
    assert found["against_settled_p0"] == 0
    assert found["against_settled_least_mv"] == pytest.approx(140.0)
    assert found["least_bitline_gap_mv"] == pytest.approx(4.2)
    # (1, 0) settles below VREF at 0 C against its I0; at 85 C (0, 1) is
    # delivered 1 against its negative I0
    assert found["sign_errors"] == 1
    assert found["bits_against_sign"] == 1


def test_levels_just_below_vss_are_values():
    # BL of (0, 0) sits 5 mV below VSS at 27 C and its Q 2 uV below
    text = case("sample_read_four.txt")
    assert "bitlines 0 0 0 -0.005 0.30" in text and "bit 0 0 1 -2e-06" in text
    assert figures(text)["ones_share_p0"] == pytest.approx(0.5)


def test_least_distance_in_both_orders():
    text = case("sample_read_four.txt")
    swapped = text.replace("settled 1 1 1 -0.140", "settled 1 1 1 -0.190").replace(
        "settled 2 0 1 -0.190", "settled 2 0 1 -0.140")
    assert figures(swapped)["against_settled_least_mv"] == pytest.approx(140.0)
    farther = text.replace("settled 1 1 1 -0.140", "settled 1 1 1 -0.250")
    assert figures(farther)["against_settled_least_mv"] == pytest.approx(190.0)


def test_trace_names_each_change():
    trace = post.read_figures(case("sample_read_four.txt"), size=4, rows=2)[1]
    assert trace[0].startswith("flip point 1 column 1 row 0")
    assert trace[1].startswith("flip,wrong point 1 column 1 row 1")
    assert trace[2].startswith("flip,wrong point 2 column 0 row 1")
    assert len(trace) == 3


def test_no_bit_against_settled_prints_no_distance():
    text = case("sample_read_four.txt").replace("bit 1 1 1 1.62", "bit 1 1 1 0.0001").replace(
        "bit 2 0 1 1.62", "bit 2 0 1 0.0001")
    found = figures(text)
    assert found["against_settled"] == 0
    assert "against_settled_least_mv" not in found


@pytest.mark.parametrize("old, new", [
    ("read_done 1\n", ""),
    ("bit 2 1 1 0.0001", "bit 2 1 1"),
    ("bit 2 1 1 0.0001", "bit 2 1 1 -1"),
    ("bit 2 1 1 0.0001", "bit 2 1 1 0.81"),
    ("bitlines 1 0 1 0.35 0.25", "bitlines 1 0 1 -1 -1"),
    ("sense 2 1 1.35e-07", "sense 2 1 -1"),
    ("row 1 1 1.61", "row 1 1 0.2"),
    ("draw 2 1 0.101448", "draw 2 1 0.101449"),
    ("read 1 0 1.62", "read 1 27 1.62"),
    ("point 0 27 1.8 0", "point 0 0 1.8 0"),
    ("points = 3", ""),
    ("hold 2 1 1 -3e-6", "hold 2 1 1 0"),
    ("settled 1 1 0 -0.002\n", ""),
])
def test_garbled_or_missing_record_fails(old, new):
    text = case("sample_read_four.txt")
    assert old in text
    with pytest.raises(RecordError):
        figures(text.replace(old, new))


def test_point_never_read_fails():
    text = "\n".join(line for line in case("sample_read_four.txt").splitlines()
                     if not line.split()[1:2] == ["2"] or line.startswith(("point", "hold", "settled")))
    with pytest.raises(RecordError):
        figures(text)


def test_missing_records_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sample_read_post.py"),
                             str(tmp_path / "records.txt")], capture_output=True, text=True)
    assert result.returncode == 1 and "sample_read_post" in result.stderr


# ---------------------------------------------------------------- driver

HEADER = """* tt sample 2
.param MC_MM_SWITCH=1
.option seed=2
.temp 27
.param vdd=1.8
"""


def test_point_header_keeps_the_seed():
    text = driver.point_header(HEADER, 85, 1.62)
    assert ".temp 85\n" in text and ".param vdd=1.62\n" in text
    assert ".option seed=2\n" in text and ".param MC_MM_SWITCH=1\n" in text
    assert ".temp 27" not in text and "vdd=1.8" not in text


def test_point_header_without_temperature_fails():
    with pytest.raises(driver.RunError):
        driver.point_header(HEADER.replace(".temp 27\n", ""), 85, 1.62)


def test_targets_are_levels_against_vss():
    text = driver.targets({(3, 5): -0.25, (0, 1): 0.125}, 0.81)
    assert ".param target_3_5 = 0.56\n" in text
    assert ".param target_0_1 = 0.935\n" in text
    assert text.index("target_0_1") < text.index("target_3_5")


def test_settled_levels_of_one_point():
    text = case("sample_read_four.txt")
    assert driver.settle_points(text) == [(0, 27.0, 1.8), (1, 0.0, 1.62), (2, 85.0, 1.62)]
    levels = driver.settled_levels(text, 1, size=4)
    assert levels[(1, 0)] == pytest.approx(-0.002) and levels[(0, 0)] == pytest.approx(0.31)
    with pytest.raises(driver.RunError):
        driver.settled_levels(text, 1, size=256)


def test_read_records_are_tagged_with_their_point():
    lines = driver.tagged("read 85 1.62\nbit 3 4 1.62\n\nread_done\n", 5)
    assert lines == ["read 5 85 1.62", "bit 5 3 4 1.62", "read_done 5"]
    with pytest.raises(driver.RunError):
        driver.tagged("bitline 3 4 0.2\n", 5)


def test_slots_are_shared(tmp_path):
    with driver.slot(tmp_path, 2):
        with driver.slot(tmp_path, 2):
            assert driver.free_slot(tmp_path, 2) is None
        handle = driver.free_slot(tmp_path, 2)
        assert handle is not None
        handle.close()
    assert not list((tmp_path / "queue").iterdir())


# ---------------------------------------------------------------- holds

def test_committed_holds_are_current():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sample_read_generate.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_each_row_is_released_before_its_read():
    # READ rises 80.3 ns into row 0's read and 680.3 ns into row 15's
    assert holds.release_ns(0) == pytest.approx(75.0)
    assert holds.release_ns(15) == pytest.approx(675.0)
    text = holds.holds()
    assert text.count("\nbh") == 256
    assert "bh3_7 0 xarr.xcol3.xcell7.x i = v(hold7) * ({target_3_7} - v(xarr.xcol3.xcell7.x))" in text


# ---------------------------------------------------------------- processes

def test_simulate_logs_cpu_time(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    text = driver.simulate(deck, tmp_path / "slots", 1)
    assert "v(b) = 5.000000e-01" in text
    assert "ngspice cpu time (seconds) =" in text


def test_simulate_fails_on_an_unknown_block(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* broken\nv1 a 0 1\nx1 a 0 nokit_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(driver.RunError):
        driver.simulate(deck, tmp_path / "slots", 1)
