# ------------------------------------------------------------------ #
# test_model.py  known answers of the cell model and its inputs       #
# ------------------------------------------------------------------ #

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import cell_model as model  # noqa: E402
import characterise  # noqa: E402
import model_bench  # noqa: E402

SUPPLY = 1.8
HALF = SUPPLY / 2
V_RELAX = 2.5
I_LEAK = 1e-13
C_X = 19e-15
VT = model.thermal_voltage(27)


# ---------------------------------------------------------------- equilibrium

def test_known_currents_give_known_equilibria_and_bits():
    i0 = np.array([2e-14, -2e-14, 4e-14, 0.0])
    lam = model.log_ratio_from_current(i0, I_LEAK)
    x_eq = model.equilibrium(lam, V_RELAX, SUPPLY, VT)
    # away from the rails X_eq - VDD/2 = V' asinh(I0 / (2 I_leak))
    expected = HALF + V_RELAX * np.arcsinh(i0 / (2 * I_LEAK))
    assert x_eq == pytest.approx(expected, abs=1e-6)
    assert x_eq[0] - HALF == pytest.approx(0.249585, abs=1e-6)
    assert list(x_eq[:3] > HALF) == [True, False, True]
    assert x_eq[3] == pytest.approx(HALF, abs=1e-9)


def test_swapped_current_sign_flips_the_bit():
    lam = model.log_ratio_from_current(np.array([3e-14, -3e-14]), I_LEAK)
    x_eq = model.equilibrium(lam, V_RELAX, SUPPLY, VT)
    assert x_eq[0] > HALF > x_eq[1]
    assert x_eq[0] - HALF == pytest.approx(HALF - x_eq[1], abs=1e-9)


def test_equilibrium_clips_near_the_rails():
    x_eq = model.equilibrium(np.array([8.0, -8.0]), V_RELAX, SUPPLY, VT)
    assert SUPPLY - 0.2 < x_eq[0] < SUPPLY
    assert 0 < x_eq[1] < 0.2
    assert model.unclipped_offset(8.0, V_RELAX) == pytest.approx(10.0)


def test_hold_gives_log_ratio_and_leakage():
    lam = np.array([0.4, -0.2])
    i_cell = I_LEAK
    i0 = 2 * i_cell * np.sinh(lam / 2)
    slope = 2 * i_cell * np.cosh(lam / 2) / V_RELAX
    assert model.log_ratio_from_hold(i0, slope, V_RELAX) == pytest.approx(lam, rel=1e-9)
    assert model.leakage_from_hold(i0, slope, V_RELAX) == pytest.approx(I_LEAK, rel=1e-9)


def test_hold_without_stable_point_fails():
    with pytest.raises(model.ModelError):
        model.log_ratio_from_hold(np.array([1e-13]), np.array([-1e-14]), V_RELAX)
    with pytest.raises(model.ModelError):
        model.log_ratio_from_hold(np.array([1e-12]), np.array([1e-14]), V_RELAX)


def test_relaxation_voltage_known_answer():
    ratio = V_RELAX * math.exp(HALF / V_RELAX)
    assert model.relaxation_voltage(ratio, HALF) == pytest.approx(V_RELAX, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.relaxation_voltage(0.9 * HALF * math.e, HALF)


# ---------------------------------------------------------------- settling

def test_relaxation_time_known_answer():
    assert model.relaxation_time(C_X, V_RELAX, I_LEAK) == pytest.approx(19e-15 * 2.5 / 2e-13)


def test_small_offset_settles_in_tau_ln10():
    tau = model.relaxation_time(C_X, V_RELAX, I_LEAK)
    time = model.band_time(np.array([HALF + 1e-4]), 0.0, I_LEAK, C_X, V_RELAX, SUPPLY, VT)
    assert time[0] == pytest.approx(tau * math.log(10), rel=1e-4)


def test_twice_the_capacitance_doubles_the_times():
    starts = np.array([HALF + 0.002, HALF - 0.001, HALF])
    lam = np.array([0.5, -0.9, 0.2])
    once = model.band_time(starts, lam, I_LEAK, C_X, V_RELAX, SUPPLY, VT)
    twice = model.band_time(starts, lam, I_LEAK, 2 * C_X, V_RELAX, SUPPLY, VT)
    assert twice == pytest.approx(2 * once, rel=1e-12)
    assert model.relaxation_time(2 * C_X, V_RELAX, I_LEAK) == pytest.approx(
        2 * model.relaxation_time(C_X, V_RELAX, I_LEAK))


def test_far_cell_settles_faster_than_tau_ln10():
    # tanh form without the rails: t = tau ln(tanh(D/2) / tanh(D/20)), D in units of V'
    tau = model.relaxation_time(C_X, V_RELAX, I_LEAK)
    lam = 0.4
    offset = V_RELAX * lam / 2
    time = model.band_time(np.array([HALF]), lam, I_LEAK, C_X, V_RELAX, SUPPLY, VT)
    d = offset / V_RELAX
    assert time[0] == pytest.approx(tau * math.log(math.tanh(d / 2) / math.tanh(d / 20)), rel=1e-3)


# ---------------------------------------------------------------- dies

def test_mean_hamming_known_answer():
    bits = np.array([[1, 0, 1, 1], [0, 0, 1, 0], [1, 1, 1, 0]], dtype=bool)
    # pairs: (0,1) 2, (0,2) 2, (1,2) 2 of 4 bits
    assert model.mean_hamming(bits) == pytest.approx(0.5)
    assert model.mean_hamming(bits[[2, 0, 1]]) == pytest.approx(0.5)
    with pytest.raises(model.ModelError):
        model.mean_hamming(bits[:1])


def test_flipped_share_counts_any_point_in_either_order():
    reference = np.array([[1, 0, 1, 0]], dtype=bool)
    early = np.array([[1, 1, 1, 0]], dtype=bool)
    late = np.array([[1, 0, 0, 0]], dtype=bool)
    assert model.flipped_share([reference, early, reference]) == pytest.approx(0.25)
    assert model.flipped_share([reference, reference, late]) == pytest.approx(0.25)
    assert model.flipped_share([reference, early, late]) == pytest.approx(0.5)
    assert model.flipped_share([reference, late, early]) == pytest.approx(0.5)


def one_point_model(lam_mean, offsets=()):
    point = model.Point(27, SUPPLY, V_RELAX, I_LEAK, C_X)
    return model.Model([point], lam_mean, 0.5, 0, list(offsets))


def test_biased_pair_pulls_distance_and_ones():
    fair = model.die_figures(one_point_model(0.0), 400, 1)
    biased = model.die_figures(one_point_model(0.25), 400, 1)
    assert fair["hd_mean"] == pytest.approx(0.5, abs=0.01)
    assert fair["ones_share"] == pytest.approx(0.5, abs=0.01)
    # lambda / sigma = 0.5 gives p = 0.691 and 2 p (1 - p) = 0.427
    assert biased["ones_share"] == pytest.approx(0.691, abs=0.01)
    assert biased["hd_mean"] == pytest.approx(0.427, abs=0.01)
    reverse = model.die_figures(one_point_model(-0.25), 400, 1)
    assert reverse["ones_share"] == pytest.approx(1 - 0.691, abs=0.01)


def test_read_offset_moves_the_threshold_up():
    offset = model.Offset("read", "column", [0.3], 0.0, [1.0], [0.0])
    shifted = model.die_figures(one_point_model(0.0, [offset]), 400, 1)
    # a threshold 0.3 V above VDD/2 against a spread of V' 0.5 / 2 = 0.625 V
    assert shifted["ones_share"] == pytest.approx(1 - 0.6844, abs=0.01)


def test_offset_with_wrong_length_fails():
    offset = model.Offset("read", "cell", [0.0, 0.0], 0.01, [1.0], [0.0])
    with pytest.raises(model.ModelError):
        model.die_figures(one_point_model(0.0, [offset]), 10, 1)


def test_white_noise_through_the_cell_pole():
    slope = 2 * I_LEAK / V_RELAX
    density = 1e-30
    frequency = np.logspace(-8, 1, 400)
    sigma = model.noise_sigma(frequency, np.full_like(frequency, density), slope, C_X)
    assert sigma == pytest.approx(math.sqrt(density / (4 * slope * C_X)), rel=1e-3)
    assert model.noise_sigma(frequency, np.full_like(frequency, 4 * density), slope, C_X) == \
        pytest.approx(2 * sigma, rel=1e-9)


def test_shot_noise_known_answer():
    assert model.shot_noise_sigma(V_RELAX, C_X) == pytest.approx(
        math.sqrt(1.602176634e-19 * 2.5 / (2 * 19e-15)))


# ---------------------------------------------------------------- drift

def test_drift_fits_the_cells_near_balance():
    reference = np.linspace(-1, 1, 41)
    lam = 1.1 * reference + 0.01
    lam[np.abs(reference) > 0.3] += 5.0
    gain, shift, residual = model_bench.drift(reference, lam, 0.3)
    assert gain == pytest.approx(1.1)
    assert shift == pytest.approx(0.01)
    assert residual == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(characterise.CharacterisationError):
        model_bench.drift(reference, lam, 0.01)


# ---------------------------------------------------------------- characterisation files

def test_read_offsets_known_answer(tmp_path):
    (tmp_path / "figures.txt").write_text((CASES / "model_read_figures.txt").read_text())
    result = characterise.read_offsets(tmp_path, SUPPLY)
    assert result["gain"] == pytest.approx([1.5, 1.5, 1.5, 3.0])
    assert result["offset"] == pytest.approx([0.010 / 1.5, -0.010 / 1.5, 0.0, 0.010], abs=1e-9)
    assert result["kick"] == pytest.approx([0.003] * 4, abs=1e-9)
    assert result["inject"] == pytest.approx([-0.0015] * 4, abs=1e-9)


def test_read_offsets_refuse_a_falling_gain(tmp_path):
    text = (CASES / "model_read_figures.txt").read_text().replace(
        "bl1_0 = 2.800000e-01", "bl1_0 = 3.200000e-01")
    (tmp_path / "figures.txt").write_text(text)
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_offsets(tmp_path, SUPPLY)


def test_read_offsets_refuse_a_missing_figure(tmp_path):
    text = "\n".join(line for line in (CASES / "model_read_figures.txt").read_text().splitlines()
                     if not line.startswith("inject_2"))
    (tmp_path / "figures.txt").write_text(text)
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_offsets(tmp_path, SUPPLY)


def test_amplifier_offsets_known_answer(tmp_path):
    (tmp_path / "figures.txt").write_text((CASES / "model_amplifier_figures.txt").read_text())
    offsets = characterise.amplifier_offsets(tmp_path, SUPPLY)
    assert offsets == pytest.approx([-0.005, 0.015, -0.025, 0.005], abs=1e-12)


def test_amplifier_that_never_flips_fails(tmp_path):
    text = (CASES / "model_amplifier_figures.txt").read_text().replace(
        "flip1 = 1.048000e-07", "flip1 = -9.990000e+02")
    (tmp_path / "figures.txt").write_text(text)
    with pytest.raises(characterise.CharacterisationError):
        characterise.amplifier_offsets(tmp_path, SUPPLY)


def test_garbled_sweep_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_table(CASES / "model_sweep_garbled.txt")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError):
        characterise.cell_point(tmp_path, 0, SUPPLY)


def write_sweeps(folder, currents, slope):
    """Slope and rail files of a held sample whose cells carry the given
    currents at VDD/2 and the given slope."""
    names = ["i-sweep", "v(start)"] + [f"v({node})" for node in characterise.nodes()]
    siemens = characterise.hold_siemens(27)
    rows = []
    for target in (HALF - characterise.SLOPE_VOLTS, HALF, HALF + characterise.SLOPE_VOLTS):
        # X = target + I(X) / G with I(X) = I0 - g (X - VDD/2)
        x = (target + (currents + slope * HALF) / siemens) / (1 + slope / siemens)
        rows.append([target, target] + list(x))
    (folder / "slope_0.txt").write_text(
        " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.15e}" for v in row) for row in rows) + "\n")
    rail = [0.0, 0.0] + [3e-13 / characterise.RAIL_SIEMENS] * len(currents)
    (folder / "rail_0.txt").write_text(" ".join(names) + "\n" + " ".join(f"{v:.15e}" for v in rail) + "\n")


def test_cell_point_recovers_known_currents(tmp_path):
    currents = np.linspace(-1e-13, 1e-13, characterise.SAMPLE)
    write_sweeps(tmp_path, currents, 1.6e-13)
    held = characterise.cell_point(tmp_path, 0, SUPPLY)
    assert held["i0"] == pytest.approx(currents, abs=1e-20)
    assert held["g"] == pytest.approx(np.full(characterise.SAMPLE, 1.6e-13), rel=1e-6)
    assert held["rail_low"] == pytest.approx(np.full(characterise.SAMPLE, 3e-13), rel=1e-6)


def test_environment_without_header_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError):
        characterise.Run({"SIGNOFF_DIR": str(tmp_path)})


def test_own_point_of_a_corner():
    environ = {"SIGNOFF_HEADER": __file__, "SIGNOFF_NETLIST": __file__, "SIGNOFF_DIR": "/tmp",
               "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "0"}
    assert characterise.Run(environ).own_point() == 1
    environ.update(SIGNOFF_VDD="1.7")
    with pytest.raises(characterise.CharacterisationError):
        characterise.Run(environ).own_point()
