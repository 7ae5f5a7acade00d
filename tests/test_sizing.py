# ------------------------------------------------------------------ #
# test_sizing.py  Known answers for the sizing sweep arithmetic      #
# ------------------------------------------------------------------ #

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "sizing"))

import delay
import inverter
import island
import leakage
import measure
import mismatch
import spice
import sweep

VT_27 = 0.025865


def within(value, expected, fraction=0.02):
    return abs(value - expected) <= fraction * abs(expected)


# ------------------------------------------------------------------ #
# slope fits                                                         #
# ------------------------------------------------------------------ #

def test_log_slope_known():
    x = np.linspace(0.0, 1.0, 51)
    assert within(measure.log_slope(x, 1e-15 * np.exp(12.3 * x), 0.2, 0.8), 12.3)


def test_log_slope_ignores_points_outside_window():
    x = np.linspace(0.0, 2.0, 101)
    y = np.where(x < 1.0, np.exp(5.0 * x), np.exp(5.0 + 40.0 * (x - 1.0)))
    assert within(measure.log_slope(x, y, 0.1, 0.9), 5.0)


def test_log_slope_too_few_points_fails():
    with pytest.raises(measure.MeasureError):
        measure.log_slope([0.0, 1.0, 2.0], [1.0, 2.0, 4.0], 0.9, 1.1)


def test_log_slope_zero_current_fails():
    with pytest.raises(measure.MeasureError):
        measure.log_slope([0.0, 0.1, 0.2, 0.3], [1e-13, 0.0, 1e-13, 1e-13], 0.0, 0.3)


@pytest.mark.parametrize("temp_c", [0, 27, 85])
def test_slope_factor_known(temp_c):
    vgs = np.linspace(-0.1, 0.1, 41)
    current = 1e-13 * np.exp(vgs / (1.35 * measure.thermal_voltage(temp_c)))
    assert within(measure.slope_factor(vgs, current, temp_c), 1.35)


def test_thermal_voltage_at_27c():
    assert within(measure.thermal_voltage(27), VT_27, 1e-4)


def test_dibl_eta_known():
    vds = np.linspace(0.2, 1.6, 71)
    n, eta = 1.3, 0.014
    current = 2e-13 * np.exp(eta * vds / (n * VT_27))
    assert within(measure.dibl_eta(vds, current, n, 27), eta)


def test_dibl_eta_falling_current_fails():
    vds = np.linspace(0.2, 1.6, 71)
    with pytest.raises(measure.MeasureError):
        measure.dibl_eta(vds, 1e-13 * np.exp(-vds), 1.3, 27)


def test_early_voltage_known():
    assert within(measure.early_voltage(1.3, 0.014, 27, 1.8), 1.3 * VT_27 / 0.014 - 0.9, 1e-3)
    assert within(measure.early_voltage(1.3, 0.014, 27, 1.8), 1.5018, 1e-3)


def test_dibl_from_simulator_case():
    vds_table = spice.parse_wrdata(CASES / "sizing_dibl_vds_tt27.txt")
    vgs_table = spice.parse_wrdata(CASES / "sizing_dibl_vgs_tt27.txt")
    n = measure.slope_factor(vgs_table["v-sweep"], vgs_table["i(vsense2)"], 27)
    eta = measure.dibl_eta(vds_table["v-sweep"], vds_table["i(vsense2)"], n, 27)
    assert within(n, 1.3124)
    assert within(eta, 0.014129)


def test_gm_over_id_exponential_and_square_law():
    vgs = np.linspace(0.0, 0.3, 61)
    ratio = measure.gm_over_id(vgs, 1e-9 * np.exp(vgs / (1.4 * VT_27)))
    assert within(float(np.median(ratio[5:-5])), 1 / (1.4 * VT_27))
    vgs = np.linspace(0.8, 1.2, 81)
    ratio = measure.gm_over_id(vgs, -1e-4 * (vgs - 0.5) ** 2)
    assert within(float(ratio[40]), 2 / (1.0 - 0.5))


def test_output_conductance_sign():
    gds = measure.output_conductance([1e-6, 2e-6], [1.1e-6, 2.4e-6], 0.1)
    assert np.allclose(gds, [1e-6, 4e-6])


# ------------------------------------------------------------------ #
# crossings                                                          #
# ------------------------------------------------------------------ #

def pulse_wave():
    time = np.linspace(0.0, 4e-9, 401)
    signal = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0.0, 0.0, 1.8, 1.8, 0.0])
    return time, signal


def test_crossing_rise_and_fall_differ():
    time, signal = pulse_wave()
    assert within(measure.crossing_time(time, signal, 0.9, "rise"), 1.5e-9, 1e-3)
    assert within(measure.crossing_time(time, signal, 0.9, "fall"), 3.5e-9, 1e-3)


def test_crossing_swapped_edge_fails():
    time = np.linspace(0.0, 2e-9, 201)
    falling = np.interp(time, [0, 1e-9, 2e-9], [1.8, 1.8, 0.0])
    with pytest.raises(measure.MeasureError):
        measure.crossing_time(time, falling, 0.9, "rise")
    with pytest.raises(measure.MeasureError):
        measure.crossing_time(time, falling, 0.9, "either")


def test_crossing_after_skips_earlier_edge():
    time = np.linspace(0.0, 4e-9, 401)
    signal = np.interp(time, [0, 1e-9, 1.5e-9, 2e-9, 3e-9, 4e-9], [0, 1.8, 0, 0, 1.8, 1.8])
    assert within(measure.crossing_time(time, signal, 0.9, "rise", after=1.2e-9), 2.5e-9, 1e-3)


def test_bitline_times_known():
    time = np.linspace(0.0, 3e-9, 3001)
    word_line = np.interp(time, [0, 0.2e-9, 0.3e-9, 3e-9], [0, 0, 1.8, 1.8])
    bitline = np.interp(time, [0, 0.25e-9, 2.25e-9, 3e-9], [1.8, 1.8, 0.0, 0.0])
    drop, half = delay.bitline_times(time, word_line, bitline, 1.8)
    assert within(drop, 0.2 / 0.9 * 1e-9, 0.02)
    assert within(half, 1.0e-9, 0.02)


def test_bitline_times_rising_bitline_fails():
    time = np.linspace(0.0, 3e-9, 3001)
    word_line = np.interp(time, [0, 0.2e-9, 0.3e-9, 3e-9], [0, 0, 1.8, 1.8])
    rising = np.interp(time, [0, 0.25e-9, 2.25e-9, 3e-9], [0.0, 0.0, 1.8, 1.8])
    with pytest.raises(measure.MeasureError):
        delay.bitline_times(time, word_line, rising, 1.8)


def test_driver_times_known():
    time = np.linspace(0.0, 3e-9, 3001)
    clock = np.interp(time, [0, 0.2e-9, 0.25e-9, 3e-9], [0, 0, 1.8, 1.8])
    row = np.interp(time, [0, 0.4e-9, 1.4e-9, 3e-9], [0, 0, 1.8, 1.8])
    latency, rise = delay.driver_times(time, clock, row, 1.8)
    assert within(latency, 0.9e-9 - 0.225e-9, 0.01)
    assert within(rise, 0.8e-9, 0.01)


def test_transition_time_fall_of_rising_wave_fails():
    time = np.linspace(0.0, 2e-9, 201)
    rising = np.interp(time, [0, 1e-9, 2e-9], [0.0, 1.8, 1.8])
    with pytest.raises(measure.MeasureError):
        measure.transition_time(time, rising, 0.18, 1.62, "fall")


def test_switching_threshold_known():
    vin = np.linspace(0.0, 1.8, 1801)
    vout = np.clip(0.85 - 40.0 * (vin - 0.85), 0.0, 1.8)
    assert within(measure.switching_threshold(vin, vout), 0.85, 1e-3)


def test_switching_threshold_rising_curve_fails():
    vin = np.linspace(0.4, 1.4, 1001)
    with pytest.raises(measure.MeasureError):
        measure.switching_threshold(vin, np.clip(0.85 + 40.0 * (vin - 0.85), 0.0, 1.8))


# ------------------------------------------------------------------ #
# spread and worst case                                              #
# ------------------------------------------------------------------ #

def test_sigma_known_and_short_sample_fails():
    assert within(measure.sigma([1.0, 2.0, 3.0, 4.0]), 1.290994, 1e-5)
    with pytest.raises(measure.MeasureError):
        measure.sigma([1.0, 2.0], min_count=200)
    with pytest.raises(measure.MeasureError):
        measure.sigma([1.0, float("nan"), 3.0])


@pytest.mark.parametrize("values, expected", [([3.0, -7.0, 5.0], 1), ([5.0, -7.0, 3.0], 1),
                                              ([2.0, 9.0], 1), ([9.0, 2.0], 0)])
def test_worst_index_both_orders(values, expected):
    assert measure.worst_index(values) == expected


@pytest.mark.parametrize("values, expected", [([1.6, 1.35], 1), ([1.35, 1.6], 0)])
def test_least_index_both_orders(values, expected):
    assert measure.least_index(values) == expected


def test_spread_known():
    assert measure.spread([-3.0, 4.0, 1.0]) == pytest.approx(7.0)


@pytest.mark.parametrize("moves, offsets, expected", [
    ([10.0, 5.0], [20.0, 50.0], 0),
    ([5.0, 10.0], [50.0, 20.0], 1),
    ([10.0, 5.0], [20.0, -30.0], 1),
    ([5.0, 10.0], [-30.0, 20.0], 0),
    ([10.0, 5.0], [60.0, -90.0], 1),
])
def test_inverter_pick_best_both_orders(moves, offsets, expected):
    assert inverter.pick_best(moves, offsets) == expected


def test_pair_statistics_known():
    rng = np.random.default_rng(7)
    delta = rng.normal(0.0, 0.02, mismatch.PAIRS)
    lower = np.full(mismatch.PAIRS, 0.5)
    log_ratio = rng.normal(0.0, 0.6, mismatch.PAIRS)
    current_lower = np.full(mismatch.PAIRS, 2e-13)
    sigma_v, sigma_ln = mismatch.pair_statistics(lower + delta, lower, current_lower * np.exp(log_ratio),
                                                 current_lower)
    assert sigma_v == pytest.approx(np.std(delta, ddof=1))
    assert sigma_ln == pytest.approx(np.std(log_ratio, ddof=1))


def test_pair_statistics_negative_current_fails():
    ones = np.ones(mismatch.PAIRS)
    with pytest.raises(measure.MeasureError):
        mismatch.pair_statistics(ones, ones, -1e-13 * ones, 1e-13 * ones)


def test_balancing_area_known():
    deltas = [0.0, 0.5, 1.0]
    currents = [6e-12 + 1.2e-12 * delta for delta in deltas]
    assert within(island.balancing_area(deltas, currents, 8.5e-14), 8.5e-14 / 1.2e-12, 1e-6)


# ------------------------------------------------------------------ #
# simulator output                                                   #
# ------------------------------------------------------------------ #

def test_parse_wrdata_case():
    table = spice.parse_wrdata(CASES / "sizing_dibl_vds_tt27.txt")
    assert list(table) == ["v-sweep", "i(vsense2)"]
    assert table["v-sweep"][0] == pytest.approx(0.2)


@pytest.mark.parametrize("name", ["sizing_wrdata_nan.txt", "sizing_wrdata_short_row.txt",
                                  "sizing_wrdata_garbled.txt", "sizing_wrdata_header_only.txt",
                                  "sizing_no_such_file.txt"])
def test_parse_wrdata_bad_input_fails(name):
    with pytest.raises(spice.SimulationError):
        spice.parse_wrdata(CASES / name)


def test_missing_column_fails():
    table = spice.parse_wrdata(CASES / "sizing_dibl_vds_tt27.txt")
    with pytest.raises(spice.SimulationError):
        spice.column(table, "i(vsense9)")


@pytest.mark.parametrize("log, failed", [
    ("Note: Simulation executed from .control section\n", False),
    ("Error: unknown subckt: xbad\n", True),
    ("Warning: x\nNote: Transient op started\n", True),
    ("Error: Transient op failed, timestep too small\n", True),
])
def test_failure_patterns(log, failed):
    assert bool(spice.FAILURE_PATTERNS.search(log)) == failed


def test_extract_subcircuits(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt keep A Y\nX0 A Y nokit\n.ends\n.subckt other A Y\n.ends\n")
    assert "X0 A Y nokit" in spice.extract_subcircuits(["keep"], library)
    assert "other" not in spice.extract_subcircuits(["keep"], library)
    with pytest.raises(spice.SimulationError):
        spice.extract_subcircuits(["absent"], library)
    with pytest.raises(spice.SimulationError):
        spice.extract_subcircuits(["keep"], tmp_path / "nokit.spice")


def test_leakage_build_rejects_garbled_current():
    corners, widths, lengths = leakage.grid(True)
    count = len(widths) * len(lengths)
    results = {}
    for corner in corners:
        results[f"leakage_{corner}"] = {
            f"leak_{temp}.txt": {f"i(vsense{index})": np.array([-1e-13]) for index in range(count)}
            for temp in leakage.TEMPS_C
        }
    with pytest.raises(ValueError):
        leakage.build(results, True, {})
    del results[f"leakage_{corners[0]}"][f"leak_{leakage.TEMPS_C[0]}.txt"]["i(vsense0)"]
    with pytest.raises((ValueError, spice.SimulationError)):
        leakage.build(results, True, {})


def test_sweep_failed_runs_write_no_table(tmp_path, monkeypatch):
    def failing_run(job, run_root):
        raise spice.SimulationError(f"{job.name}: ngspice exit code 1")

    monkeypatch.setattr(spice, "run_job", failing_run)
    assert sweep.main(["--quick", "--output", str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.csv"))


def test_write_table_rejects_short_row(tmp_path):
    with pytest.raises(ValueError):
        sweep.write_table(tmp_path / "t.csv", ["a", "b"], [[1.0]])
    with pytest.raises(ValueError):
        sweep.write_table(tmp_path / "t.csv", ["a", "b"], [])
