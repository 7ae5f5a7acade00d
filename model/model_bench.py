#!/usr/bin/env python3
# ------------------------------------------------------------------ #
# model_bench.py  block simulations, then the model's figures         #
# ------------------------------------------------------------------ #

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cell_model as model  # noqa: E402
import characterise  # noqa: E402
from characterise import CharacterisationError, SUPPLIES, TEMPERATURES  # noqa: E402

DIES = 1000
SEED = 1
SETTLE_CORNER = "tt"
NEAR_VOLTS = 0.1
MIN_NEAR_CELLS = 8


# ---------------------------------------------------------------- parameters

def point_figures(folder, index):
    """V', I_leak, C_X and every cell's lambda at one point."""
    supply = SUPPLIES[index]
    held = characterise.cell_point(folder, index, supply)
    # only the upper leaker conducts with X at VSS, and on average it
    # carries half the pair's current
    rail = 2 * float(np.mean(held["rail_low"])) / float(np.mean(held["g"]))
    v_relax = model.relaxation_voltage(rail, supply / 2)
    i_leak = model.leakage_from_hold(held["i0"], held["g"], v_relax)
    c_x = float(np.mean(characterise.cell_capacitance(folder, index)))
    lam = model.log_ratio_from_current(held["i0"], i_leak)
    return {"v_relax": v_relax, "i_leak": i_leak, "c_x": c_x, "lam": lam, "i0": held["i0"]}


def drift(reference, lam, window):
    """lambda at a point as gain and shift on its reference value, and the
    spread that the line leaves. The line is fitted to the cells within the
    window of zero alone, because only they can change their bit, and the
    rails bend the relation of the others."""
    near = np.abs(reference) < window
    if near.sum() < MIN_NEAR_CELLS:
        raise CharacterisationError(f"{near.sum()} cells within {window:.3g} of balance, too few for a drift")
    gain, shift = np.polyfit(reference[near], lam[near], 1)
    residual = float(np.std(lam[near] - (gain * reference[near] + shift), ddof=2))
    return float(gain), float(shift), residual


def read_path(run):
    """Cell-to-replica offsets and gains at every point, and the amplifier
    offsets at the corner's own point."""
    reads = []
    for index in range(len(SUPPLIES)):
        folder, _ = run.simulate(f"read_{index}", characterise.read_deck(run, index))
        reads.append(characterise.read_offsets(folder, SUPPLIES[index]))
    folder, _ = run.simulate("offset", characterise.offset_deck(run))
    amplifiers = characterise.amplifier_offsets(folder, run.supply)
    return reads, amplifiers


def read_offsets(reads, amplifiers):
    reference = reads[0]["offset"]
    means, gains, residuals = [], [], []
    for values in reads:
        gain, shift = np.polyfit(reference, values["offset"], 1)
        fitted = gain * reference + shift
        means.append(float(np.mean(values["offset"])))
        gains.append(float(gain))
        residuals.append(float(np.std(values["offset"] - fitted, ddof=2)))
    residuals[0] = 0.0
    pair = model.Offset("cell to replica", "cell", means, float(np.std(reference, ddof=1)), gains, residuals)
    # Q = 1 where BL < BLR + offset, and BL - BLR = gain (threshold - X),
    # so the amplifier moves the threshold by -offset / gain
    read_gains = [float(np.mean(values["gain"])) for values in reads]
    amplifier = model.Offset(
        "amplifier", "column",
        [-float(np.mean(amplifiers)) / gain for gain in read_gains],
        float(np.std(amplifiers, ddof=1)) / read_gains[0],
        [read_gains[0] / gain for gain in read_gains],
        [0.0] * len(read_gains))
    return [pair, amplifier]


def build_model(sample_folder, noise_folder, own, offsets):
    figures = [point_figures(sample_folder, index) for index in range(len(SUPPLIES))]
    reference = figures[0]["lam"]
    window = 2 * NEAR_VOLTS / figures[0]["v_relax"]
    points = []
    for index, values in enumerate(figures):
        gain, shift, residual = drift(reference, values["lam"], window) if index else (1.0, 0.0, 0.0)
        frequency, density = characterise.current_noise(noise_folder, index)
        slope = 2 * values["i_leak"] / values["v_relax"]
        noise = model.noise_sigma(frequency, density, slope, values["c_x"])
        points.append(model.Point(TEMPERATURES[index], SUPPLIES[index], values["v_relax"],
                                  values["i_leak"], values["c_x"], gain, shift, residual, noise))
    cells = model.Model(points, float(np.mean(reference)), float(np.std(reference)), own, offsets)
    return cells, figures


# ---------------------------------------------------------------- settle

def model_median(folder, cells, figures):
    """The model's band median of the 256 cells from their own start levels."""
    point = cells.points[cells.own]
    starts = characterise.start_levels(folder)
    times = model.band_time(starts, figures[cells.own]["lam"], point.i_leak, point.c_x,
                            point.v_relax, point.supply, model.thermal_voltage(point.temp))
    return {"model_median_ms": float(np.median(times)) * 1e3,
            "start_offset_mv": 1e3 * float(np.mean(starts) - point.supply / 2)}


def settle_ratio(folder, cells, figures):
    """The model's band median of the settle bench's 256 cells over the transistors'."""
    transistors = characterise.settle_band_median(folder)
    result = model_median(folder, cells, figures)
    result["settle_ratio"] = result["model_median_ms"] / transistors["median_ms"]
    result["transistor_median_ms"] = transistors["median_ms"]
    return result


# ---------------------------------------------------------------- entry

def main():
    try:
        run = characterise.Run()
        own = run.own_point()
        with_settle = run.corner == SETTLE_CORNER
        sample_folder, _ = run.simulate("sample", characterise.sample_deck(run, with_settle))
        noise_folder, _ = run.simulate("noise", characterise.noise_deck(run))
        reads, amplifiers = read_path(run)
        offsets = read_offsets(reads, amplifiers)
        cells, figures = build_model(sample_folder, noise_folder, own, offsets)
        results = model.die_figures(cells, DIES, SEED)
        point = cells.points[own]
        results.update({
            "lam_sigma": cells.lam_sigma,
            "lam_mean": cells.lam_mean,
            "v_a_v": point.v_relax - point.supply / 2,
            "i_leak_fa": point.i_leak * 1e15,
            "c_x_ff": point.c_x * 1e15,
            "tau_ms": model.relaxation_time(point.c_x, point.v_relax, point.i_leak) * 1e3,
            "noise_mv": point.noise * 1e3,
            "shot_noise_mv": model.shot_noise_sigma(point.v_relax, point.c_x) * 1e3,
            "read_offset_mean_mv": 1e3 * offsets[0].mean[own],
            "read_offset_sigma_mv": 1e3 * offsets[0].sigma,
            "amplifier_offset_sigma_mv": 1e3 * float(np.std(amplifiers, ddof=1)),
            "read_gain": float(np.mean(reads[own]["gain"])),
            "inject_mv": 1e3 * float(np.mean(reads[own]["inject"])),
            "kick_difference_mv": 1e3 * float(np.mean(reads[own]["kick"])),
        })
        if with_settle:
            results.update(settle_ratio(sample_folder, cells, figures))
    except (CharacterisationError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if not np.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
