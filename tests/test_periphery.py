# ------------------------------------------------------------------ #
# test_periphery.py  known answers of the read periphery sweep        #
# ------------------------------------------------------------------ #

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))

import measure  # noqa: E402
import periphery  # noqa: E402
from spice import SimulationError  # noqa: E402

VDD = 1.8


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def waveforms(reference_droop=0.006, low_droop=0.011):
    """Edges of one read: WL open 122.0 to 124.0 ns, SAE at 124.5 ns."""
    time = np.linspace(0.0, 150e-9, 150001)
    vddp = ramp(time, 20e-9, 25e-9, 0.0, VDD)
    supply = ramp(time, 120.0e-9, 120.3e-9, 0.0, 1.0)
    pulse = ramp(time, 122.5e-9, 122.6e-9, 0.0, 1.0) - ramp(time, 123.0e-9, 123.1e-9, 0.0, 1.0)
    wl = ramp(time, 122.0e-9, 122.2e-9, 0.0, VDD) - ramp(time, 124.0e-9, 124.2e-9, 0.0, VDD)
    return {
        "time": time,
        "v(en_read)": ramp(time, 20e-9, 20.1e-9, 0.0, VDD),
        "v(vddp)": vddp,
        "v(idle)": VDD - ramp(time, 26e-9, 36e-9, 0.0, VDD),
        "v(clk)": ramp(time, 120e-9, 120.05e-9, 0.0, VDD),
        "v(rowpwr)": ramp(time, 120e-9, 120.05e-9, 0.0, VDD),
        "v(wl)": wl,
        "v(sae)": ramp(time, 124.5e-9, 124.7e-9, 0.0, VDD),
        "v(vddr)": supply * (vddp - 0.001),
        "v(vddrf)": supply * (vddp - reference_droop),
        "v(vddrn)": supply * (vddp - reference_droop) - pulse * (low_droop - reference_droop),
    }


def test_figures_known_answer():
    found = periphery.figures(waveforms(), VDD)
    # WL crosses half supply 0.1 ns after each ramp starts
    assert found["wl_pulse_s"] == pytest.approx(2.0e-9, abs=1e-12)
    assert found["sae_after_wl_close_s"] == pytest.approx(0.5e-9, abs=1e-12)
    assert found["gd_after_clk_s"] == pytest.approx(2.075e-9, abs=1e-12)
    assert found["wl_rise_10_90_s"] == pytest.approx(0.16e-9, abs=1e-12)
    assert found["vddrf_droop_v"] == pytest.approx(0.006, abs=1e-9)
    assert found["droop_high_difference_v"] == pytest.approx(0.005, abs=1e-9)
    # the row at VSS droops 5 mV more than the reference while WL is open
    assert found["droop_low_difference_v"] == pytest.approx(-0.005, abs=1e-9)
    assert found["vddp_wake_s"] == pytest.approx(4.95e-9 - 0.05e-9, abs=1e-12)
    # IDLE falls through 10 % of VDD 9 ns into its ramp
    assert found["idle_release_s"] == pytest.approx(35e-9 - 20.05e-9, abs=1e-12)
    assert found["sae_wake_glitch_v"] == 0.0


def test_worst_difference_keeps_its_sign():
    time = [0.0, 1.0, 2.0, 3.0]
    assert periphery.worst_difference(time, [0.0, -3.0, 2.0, 9.0], [0.0] * 4, 0.5, 2.5) == -3.0
    assert periphery.worst_difference(time, [0.0, 2.0, -3.0, 9.0], [0.0] * 4, 0.5, 2.5) == -3.0
    assert periphery.worst_difference(time, [0.0] * 4, [0.0, -3.0, 2.0, 9.0], 0.5, 2.5) == 3.0
    with pytest.raises(measure.MeasureError):
        periphery.worst_difference(time, [0.0] * 4, [0.0] * 4, 3.5, 4.0)


def test_figures_without_sense_enable_fail():
    table = waveforms()
    table["v(sae)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        periphery.figures(table, VDD)


def test_value_at_interpolates():
    assert periphery.value_at([0.0, 1.0, 2.0], [0.0, 2.0, 6.0], 1.5) == pytest.approx(4.0)
    assert periphery.value_at([0.0, 1.0, 2.0], [0.0, 2.0, 6.0], 1.0) == pytest.approx(2.0)


def test_value_at_outside_record_fails():
    with pytest.raises(measure.MeasureError):
        periphery.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


def test_scalar_line_missing_or_repeated_fails():
    assert periphery.scalar_line("leak_a = 1.5e-11\n", "leak_a") == pytest.approx(1.5e-11)
    with pytest.raises(SimulationError):
        periphery.scalar_line("vddp_idle_v = 0\n", "leak_a")
    with pytest.raises(SimulationError):
        periphery.scalar_line("leak_a = 1\nleak_a = 2\n", "leak_a")


def test_cell_devices_need_all_three(tmp_path):
    assert "xpass" in periphery.cell_read_devices()
    cell = tmp_path / "cell.spice"
    cell.write_text("xinvn Y X VSS VSS nfet w=1 l=1\nxinvp Y X VDDR VDD pfet w=1 l=1\n")
    with pytest.raises(SimulationError):
        periphery.cell_read_devices(cell)
