# ------------------------------------------------------------------ #
# test_post.py  known answers of the bench record reducers            #
# ------------------------------------------------------------------ #

import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import phekey_post as post  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- settle

def test_settle_known_answer():
    figures = post.settle_figures(case("post_settle_four.txt"), size=4)
    # sorted times 0, 0, 9.99 ms, 19.99 ms: 95 % of four cells is the fourth
    assert figures["t95_ms"] == pytest.approx(19.99, abs=1e-6)
    assert figures["crossing_median_ms"] == 0.0
    # band times 29.99, 39.99, 49.99, 59.99 ms from enable
    assert figures["median_ms"] == pytest.approx(39.99, abs=1e-6)
    assert figures["ones_share"] == 0.5
    # start offsets +30, -20, -10 and +10 mV
    assert figures["start_offset_mv"] == pytest.approx(2.5, abs=1e-9)
    assert figures["start_offset_max_mv"] == pytest.approx(30.0, abs=1e-9)


def test_settle_largest_start_offset_either_sign():
    text = case("post_settle_four.txt").replace("start 0 1 0.88", "start 0 1 0.86")
    assert post.settle_figures(text, size=4)["start_offset_max_mv"] == pytest.approx(40.0, abs=1e-9)
    text = case("post_settle_four.txt").replace("start 0 3 0.91", "start 0 3 0.96")
    text = text.replace("start 0 2 0.89", "start 0 2 0.85")
    assert post.settle_figures(text, size=4)["start_offset_max_mv"] == pytest.approx(60.0, abs=1e-9)


def test_settle_crossing_from_the_final_side_counts():
    # cell 0 starts above VREF, dips below and comes back at 5 ms
    text = case("post_settle_four.txt").replace("last 0 0 -1 1.49", "last 0 0 0.005 1.49")
    figures = post.settle_figures(text, size=4)
    assert figures["t95_ms"] == pytest.approx(19.99, abs=1e-6)
    assert figures["crossing_median_ms"] == pytest.approx(4.99, abs=1e-6)


def test_settle_unmeasured_start_fails():
    text = case("post_settle_four.txt").replace("start 0 2 0.89", "start 0 2 -1")
    with pytest.raises(post.RecordError, match="start level"):
        post.settle_figures(text, size=4)


def test_settle_band_not_reached_by_half_fails():
    text = case("post_settle_four.txt").replace("band 0 0 0.030", "band 0 0 -1")
    text = text.replace("band 0 2 0.040", "band 0 2 -1")
    text = text.replace("band 0 1 0.050", "band 0 1 -1")
    with pytest.raises(post.RecordError, match="10 %"):
        post.settle_figures(text, size=4)


def test_settle_time_counts_from_enable():
    times = post.settle_times([1], [(0.5e-3, 1.2)], 0.9, 0, 0.1e-3)
    assert times == [pytest.approx(0.4e-3)]


def test_settle_wrong_side_is_unsettled():
    times = post.settle_times([1, 0], [(None, 0.4), (None, 1.3)], 0.9)
    assert times == [math.inf, math.inf]


def test_settle_never_crossed_from_other_side_is_unsettled():
    assert post.settle_times([1], [(None, 1.2)], 0.9, 0) == [math.inf]
    assert post.settle_times([0], [(None, 0.2)], 0.9, 0) == [0.0]
    assert post.settle_times([1, 0], [(None, 1.2), (None, 0.2)], 0.9, [1, 1]) == [0.0, math.inf]


def test_settle_unsettled_share_fails():
    with pytest.raises(post.RecordError, match="unsettled"):
        post.settle_figures(case("post_settle_wrong_side.txt"), size=4)


def test_quantile_order_does_not_matter():
    assert post.quantile_time([3.0, 1.0, 2.0, 4.0], 0.5) == 2.0
    assert post.quantile_time([4.0, 2.0, 1.0, 3.0], 0.5) == 2.0
    assert post.quantile_time([1.0, 9.0], 0.95) == 9.0
    assert post.quantile_time([9.0, 1.0], 0.95) == 9.0


def test_settle_garbled_fails():
    with pytest.raises(post.RecordError, match="garbled"):
        post.settle_figures(case("post_settle_garbled.txt"), size=4)


def test_settle_missing_cell_fails():
    text = "\n".join(line for line in case("post_settle_four.txt").splitlines()
                     if not line.startswith("last 0 3"))
    with pytest.raises(post.RecordError, match="expected 4"):
        post.settle_figures(text, size=4)


def test_settle_missing_threshold_fails():
    text = case("post_settle_four.txt").replace("vref_v = 0.9", "")
    with pytest.raises(post.RecordError, match="vref_v"):
        post.settle_figures(text, size=4)


def test_settle_cut_transient_fails():
    # records of the settle deck at tt, sample 1, with its transient cut to
    # 1 ms: 38 of 256 cells have not crossed VREF to their final side
    with pytest.raises(post.RecordError, match="unsettled"):
        post.settle_figures(case("settle_cut_1ms.txt"))


# ---------------------------------------------------------------- startup

def test_startup_known_answer():
    figures = post.startup_figures(case("post_startup_four.txt"), size=4)
    # cell 1 rests 1 mV either side of the threshold from the two starts
    assert figures["differing_bits"] == 1
    assert figures["largest_gap_mv"] == pytest.approx(2.0)


def test_startup_swapped_starts_same_count():
    text = case("post_startup_four.txt")
    swapped = text.replace("low ", "tmp ").replace("high ", "low ").replace("tmp ", "high ")
    assert post.startup_figures(swapped, size=4)["differing_bits"] == 1


def test_startup_missing_run_fails():
    text = "\n".join(line for line in case("post_startup_four.txt").splitlines()
                     if not line.startswith("high"))
    with pytest.raises(post.RecordError):
        post.startup_figures(text, size=4)


# ---------------------------------------------------------------- sample

def sample(text):
    return post.sample_figures(text, size=4, rows=2)


def test_sample_known_answer():
    figures = sample(case("post_sample_four.txt"))
    assert figures["sign_errors"] == 0
    assert figures["flips_pct"] == pytest.approx(25.0)
    assert figures["ones_share"] == pytest.approx(0.25)
    assert figures["ones_share_ref"] == pytest.approx(0.5)
    assert figures["bits_against_sign"] == 1


def test_sample_swapped_hold_sign_is_an_error():
    text = case("post_sample_four.txt").replace("hold 0 0 1 -3e-9", "hold 0 0 1 3e-9")
    assert sample(text)["sign_errors"] == 1


def test_sample_settled_on_wrong_side_is_an_error():
    text = case("post_sample_four.txt").replace("settled 1 1 0 0.04", "settled 1 1 0 -0.06")
    assert sample(text)["sign_errors"] == 1


def test_sample_flip_counted_once_whichever_point():
    swapped = []
    for line in case("post_sample_four.txt").splitlines():
        parts = line.split()
        if parts[0] in ("hold", "settled", "row", "bit", "point"):
            parts[1] = {"0": "1", "1": "0"}[parts[1]]
        swapped.append(" ".join(parts))
    # with the hot point as reference the same single cell differs, and
    # the 27 C point is now the corner's own
    figures = sample("\n".join(swapped))
    assert figures["flips_pct"] == pytest.approx(25.0)
    assert figures["ones_share"] == pytest.approx(0.25)


def test_sample_ones_from_delivered_bits_not_nodes():
    # the node of cell (0, 1) settles high but its delivered bit is 0
    text = case("post_sample_four.txt").replace("settled 1 0 1 -0.61", "settled 1 0 1 0.39")
    figures = sample(text)
    assert figures["ones_share"] == pytest.approx(0.25)
    assert figures["sign_errors"] == 1


def test_sample_unpowered_row_fails():
    text = case("post_sample_four.txt").replace("row 1 0 1.60", "row 1 0 0.30")
    with pytest.raises(post.RecordError, match="not powered"):
        sample(text)


def test_sample_missing_row_supply_fails():
    text = case("post_sample_four.txt").replace("row 0 1 1.78\n", "")
    with pytest.raises(post.RecordError, match="row supplies"):
        sample(text)


def test_sample_unmeasured_bit_fails():
    text = case("post_sample_four.txt").replace("bit 0 1 1 0.02", "bit 0 1 1 -1")
    with pytest.raises(post.RecordError, match="no delivered bit"):
        sample(text)


def test_sample_missing_reference_fails():
    text = case("post_sample_four.txt").replace("points = 2", "points = 1")
    with pytest.raises(post.RecordError):
        sample(text)


def test_sample_needs_one_own_point():
    text = case("post_sample_four.txt").replace("point 1 85 1.62 1", "point 1 85 1.62 0")
    with pytest.raises(post.RecordError, match="own"):
        sample(text)


# ---------------------------------------------------------------- command line

def test_command_fails_on_missing_records(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "phekey_post.py"), "settle",
                             str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert result.returncode != 0


def test_command_fails_on_unknown_bench():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "phekey_post.py"), "nokit"],
                            capture_output=True, text=True)
    assert result.returncode != 0


# ---------------------------------------------------------------- whole

def whole(text):
    return post.whole_figures(text, rows=4, bits=16)


def test_whole_known_answer():
    figures = whole(case("post_whole_four.txt"))
    # row 0 reads 1 above mid-supply, rows 1 and 3 read 0, row 2 is weak
    assert figures["bit_errors"] == 0
    assert figures["weak_bits"] == 1
    assert figures["column_word"] == 0b0101
    # row 1: BL 0.45 V over BLR 0.20 V for a 0
    assert figures["least_bitline_margin_mv"] == pytest.approx(250.0)
    assert figures["vddr_droop_mv"] == pytest.approx(6.0)
    assert figures["vddrf_droop_mv"] == pytest.approx(3.0)
    # row 2: VDDR 4 mV below VDDRF
    assert figures["droop_gap_mv"] == pytest.approx(4.0)


def test_whole_droop_gap_keeps_its_sign():
    text = case("post_whole_four.txt").replace("droop 2 1.79 1.784 1.788", "droop 2 1.79 1.788 1.784")
    assert whole(text)["droop_gap_mv"] == pytest.approx(-4.0)


def test_whole_wrong_bit_is_an_error():
    text = case("post_whole_four.txt").replace("serial 0 1.8 1.8", "serial 0 0 1.8")
    assert whole(text)["bit_errors"] == 1


def test_whole_swapped_polarity_counts_every_strong_bit():
    lines = []
    for line in case("post_whole_four.txt").splitlines():
        if line.startswith("serial"):
            index, sdo, valid = line.split()[1:]
            sdo = "0" if float(sdo) > 0.9 else "1.8"
            line = f"serial {index} {sdo} {valid}"
        lines.append(line)
    assert whole("\n".join(lines))["bit_errors"] == 3


def test_whole_unsettled_cell_is_an_error():
    # the node still sits low when its equilibrium is far above mid-supply
    text = case("post_whole_four.txt").replace("eq 3 0.10", "eq 3 1.40")
    figures = whole(text)
    assert figures["unsettled_bits"] == 1
    assert figures["bit_errors"] == 1


def test_whole_missing_bit_is_an_error():
    # the word stops after 12 bits, so row 3's bit never comes out
    text = case("post_whole_four.txt")
    for edge in range(12, 16):
        text = text.replace(f"serial {edge} 0 1.8", f"serial {edge} 0 0")
    figures = whole(text)
    assert figures["bit_errors"] == 1
    assert figures["missing_bits"] == 5


def test_whole_bits_follow_the_valid_flag():
    # an invalid sample before the word starts shifts nothing
    text = case("post_whole_four.txt").replace("serial 0 1.8 1.8", "serial -1 0 0\nserial 0 1.8 1.8")
    assert whole(text)["column_word"] == 0b0101


def test_whole_unmeasured_sample_fails():
    text = case("post_whole_four.txt").replace("serial 5 0 1.8", "serial 5 -1 -1")
    with pytest.raises(post.RecordError, match="not measured"):
        whole(text)


def test_whole_ready_after_read_clock_fails():
    text = case("post_whole_four.txt").replace("ready_s = 0.10003", "ready_s = 0.10009")
    with pytest.raises(post.RecordError, match="READY"):
        whole(text)


def test_whole_ready_inside_window_fails():
    # a failed measure of READY leaves 0, which lies inside the window
    text = case("post_whole_four.txt").replace("ready_s = 0.10003", "ready_s = 0")
    with pytest.raises(post.RecordError, match="READY"):
        whole(text)


def test_whole_vdda_held_after_done_fails():
    text = case("post_whole_four.txt").replace("hold_s = 0.10008", "hold_s = 0.1001")
    with pytest.raises(post.RecordError, match="DONE"):
        whole(text)


def test_whole_stray_sense_enable_fails():
    # a stray enable before the first read shifts every row's enable back
    text = case("post_whole_four.txt").replace("open 2 0.94 0.30 0.31 2.6e-09", "open 2 0.94 0.30 0.31 -3.174e-07")
    with pytest.raises(post.RecordError, match="sense enable 3"):
        whole(text)


def test_whole_short_relaxation_fails():
    text = case("post_whole_four.txt").replace("relax_s = 0.5", "relax_s = 0.2")
    with pytest.raises(post.RecordError, match="ten relaxation"):
        whole(text)


def test_whole_failed_node_measure_fails():
    text = case("post_whole_four.txt").replace("open 1 0.25 0.45 0.20 2.6e-09", "open 1 -9 0.45 0.20 2.6e-09")
    with pytest.raises(post.RecordError, match="node"):
        whole(text)


def test_whole_failed_bitline_measure_fails():
    text = case("post_whole_four.txt").replace("open 1 0.25 0.45 0.20 2.6e-09", "open 1 0.25 -9 0.20 2.6e-09")
    with pytest.raises(post.RecordError, match="bitline"):
        whole(text)


def test_whole_failed_droop_measure_fails():
    text = case("post_whole_four.txt").replace("droop 3 1.79 1.788 1.788", "droop 3 -9 1.788 1.788")
    with pytest.raises(post.RecordError, match="row supply"):
        whole(text)


def test_whole_missing_row_fails():
    text = case("post_whole_four.txt").replace("eq 3 0.10\n", "")
    with pytest.raises(post.RecordError, match="'eq'"):
        whole(text)


# ---------------------------------------------------------------- energy

def test_energy_known_answer():
    figures = post.energy_figures(case("post_energy_known.txt"))
    # (256 + 1.6 - 0.02) pJ over 256 bits
    assert figures["pj_per_bit"] == pytest.approx(257.58 / 256)
    assert figures["drivers_pj_per_bit"] == pytest.approx(1.0)
    assert figures["columns_fj_per_bit"] == pytest.approx(1580.0 / 256)
    assert figures["gated_leak_na"] == pytest.approx(0.015)
    assert figures["run_ms"] == pytest.approx(15.0835)


def test_energy_column_above_drivers_fails():
    text = case("post_energy_known.txt").replace("energy_column_j = 1.6e-12", "energy_column_j = 3e-10")
    with pytest.raises(post.RecordError, match="drivers"):
        post.energy_figures(text)


def test_energy_failed_leakage_measure_fails():
    text = case("post_energy_known.txt").replace("gated_leak_a = 1.5e-11", "gated_leak_a = -1")
    with pytest.raises(post.RecordError, match="leakage"):
        post.energy_figures(text)


def test_energy_done_before_enable_fails():
    text = case("post_energy_known.txt").replace("done_s = 0.0151285", "done_s = 1e-05")
    with pytest.raises(post.RecordError, match="enable"):
        post.energy_figures(text)


def test_energy_read_power_inside_window_fails():
    text = case("post_energy_known.txt").replace("en_read_s = 0.015123", "en_read_s = 0.01")
    with pytest.raises(post.RecordError, match="EN_READ"):
        post.energy_figures(text)


def test_energy_failed_integral_fails():
    text = case("post_energy_known.txt").replace("energy_column_j = 1.6e-12", "energy_column_j = -1")
    with pytest.raises(post.RecordError, match="not measured"):
        post.energy_figures(text)
    text = case("post_energy_known.txt").replace("energy_drivers_j = 2.56e-10", "energy_drivers_j = -1")
    with pytest.raises(post.RecordError, match="drivers"):
        post.energy_figures(text)


def test_energy_missing_supply_fails():
    text = case("post_energy_known.txt").replace("energy_loads_j = -2e-14", "")
    with pytest.raises(post.RecordError, match="energy_loads_j"):
        post.energy_figures(text)


# ---------------------------------------------------------------- run log

def test_log_with_transient_fallback_fails():
    with pytest.raises(post.RecordError, match="fell back"):
        post.check_log("Warning: source stepping failed\nNote: Transient op started\n")


def test_clean_log_passes():
    post.check_log("Doing analysis at TEMP = 85.000000\nNo. of Data Rows : 310\n")


def test_command_reads_the_run_log(tmp_path):
    (tmp_path / "records.txt").write_text(case("post_startup_four.txt"))
    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "phekey_post.py"), "startup"],
                            capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0 and "fell back" in result.stderr


# ---------------------------------------------------------------- sample from settled nodes

def test_sample_from_settled_nodes():
    text = "\n".join(line for line in case("post_sample_four.txt").splitlines()
                     if not line.startswith(("bit ", "row ")))
    figures = sample(text)
    # offsets from VDD/2: point 0 +0.70 -0.70 +0.05 -0.10, point 1 +0.69 -0.61 +0.04 -0.11
    assert figures["delivered"] == 0
    assert figures["sign_errors"] == 0
    assert figures["flips_pct"] == 0.0
    assert figures["ones_share"] == pytest.approx(0.5)
    assert figures["bits_against_sign"] == 0


def test_sample_from_nodes_counts_a_flip():
    text = "\n".join(line for line in case("post_sample_four.txt").splitlines()
                     if not line.startswith(("bit ", "row ")))
    text = text.replace("settled 1 1 0 0.04", "settled 1 1 0 -0.02")
    figures = sample(text)
    assert figures["flips_pct"] == pytest.approx(25.0)
    assert figures["sign_errors"] == 1


# ---------------------------------------------------------------- solved sample

def solved(text):
    return post.sample_figures(text, size=4, rows=2)


def test_solved_sample_known_answer():
    figures = solved(case("post_sample_solved.txt"))
    assert figures["delivered"] == 0
    assert figures["sign_errors"] == 0
    assert figures["flips_pct"] == pytest.approx(25.0)
    assert figures["ones_share"] == pytest.approx(0.25)
    assert figures["ones_share_ref"] == pytest.approx(0.5)
    assert figures["relax_gap_mv"] == pytest.approx(0.5)
    assert figures["solve_step_uv"] == pytest.approx(2.5)
    assert figures["solved_cells"] == 8


def test_solved_sample_sign_from_settled_not_relaxed():
    # cell (1, 0) relaxes 1 uV below VDD/2 and is solved 0.3 mV above it
    text = case("post_sample_solved.txt").replace("settled 0 1 0 3.0e-4", "settled 0 1 0 -1.0e-6")
    assert solved(text)["sign_errors"] == 1


def test_solved_sample_largest_gap_either_point():
    text = case("post_sample_solved.txt").replace("relaxed 0 1 0 -1.0e-6", "relaxed 0 1 0 -1.0e-3")
    assert solved(text)["relax_gap_mv"] == pytest.approx(1.3)


def test_solved_sample_largest_step_either_point_and_sign():
    text = case("post_sample_solved.txt").replace("solve 0 0 0 5e-15 1e-9", "solve 0 0 0 5e-15 -4e-6")
    assert solved(text)["solve_step_uv"] == pytest.approx(4.0)


def test_solved_sample_negative_slope_fails():
    text = case("post_sample_solved.txt").replace("solve 1 1 1 6e-15 1e-9", "solve 1 1 1 -6e-15 1e-9")
    with pytest.raises(post.RecordError, match="stable"):
        solved(text)


def test_solved_sample_garbled_solve_fails():
    text = case("post_sample_solved.txt").replace("solve 1 0 0 6e-15 -3e-9", "solve 1 0 0 6e-15")
    with pytest.raises(post.RecordError, match="garbled"):
        solved(text)


def test_solved_sample_missing_relaxed_fails():
    text = case("post_sample_solved.txt").replace("relaxed 1 1 1 -0.06\n", "")
    with pytest.raises(post.RecordError, match="relaxed"):
        solved(text)


def test_solved_sample_cell_without_solve_keeps_its_node():
    # cell (0, 0) lies far from VDD/2 and was not solved at point 0
    text = case("post_sample_solved.txt").replace("solve 0 0 0 5e-15 1e-9\n", "")
    figures = solved(text)
    assert figures["solved_cells"] == 7
    assert figures["sign_errors"] == 0


def test_solved_sample_solve_twice_fails():
    text = case("post_sample_solved.txt").replace("solve 0 0 0 5e-15 1e-9\n",
                                                  "solve 0 0 0 5e-15 1e-9\nsolve 0 0 0 5e-15 1e-9\n")
    with pytest.raises(post.RecordError, match="twice"):
        solved(text)


# ---------------------------------------------------------------- whole, cut window

def test_whole_cut_window_record_reads():
    # make whole-cut, ss sample 1: the same word as the full window, with
    # more cells inside the weak margin
    figures = post.whole_figures(case("whole_cut_window.txt"))
    assert figures["column_word"] == 42629
    assert figures["weak_bits"] == 9


@pytest.mark.xfail(strict=False, reason="listed miss (signoff/pending, whole_cut_window): "
                   "with a window of two settle periods every node of this column already "
                   "lies on its equilibrium's side at the read")
def test_whole_cut_window_reports_unsettled_bits():
    assert post.whole_figures(case("whole_cut_window.txt"))["unsettled_bits"] >= 1
