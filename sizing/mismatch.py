# ------------------------------------------------------------------ #
# mismatch.py  Monte Carlo V_th and current mismatch of leaker pairs #
# ------------------------------------------------------------------ #

import numpy as np

import measure
from leakage import DEVICE
from spice import Job, column, control_block, device_geometry, library_line

WIDTH_UM = 0.42
LENGTHS_UM = (0.15, 0.25, 0.35, 0.5, 1.0)
PAIRS = 200
TEMP_C = 27
DRAIN_V = 0.9
FIRST_SEED = 1201

# The tt_mm section of the kit's combined library sets MC_MM_SWITCH=1 itself,
# and every subcircuit instance draws its own AGAUSS term for delvto.
# The seed goes in the deck as .option seed, because rndseed set in
# .spiceinit did not repeat the draws from one run to the next.
MISMATCH_SECTION = "tt_mm"


def internal(name):
    return f"@m.{name}.m{DEVICE}[vth]"


def deck(length, seed):
    lines = [
        f"* mismatch of {DEVICE} pairs, W={WIDTH_UM} um L={length} um",
        library_line(MISMATCH_SECTION),
        ".option gmin=1e-20 abstol=1e-20",
        f".option seed={seed}",
        f".temp {TEMP_C}",
        f"Vdrain drain 0 {DRAIN_V}",
    ]
    saves = []
    for pair in range(PAIRS):
        for side in ("upper", "lower"):
            name = f"x{side}{pair}"
            lines.append(f"Vsense{side}{pair} drain d{side}{pair} 0")
            lines.append(f"{name} d{side}{pair} 0 0 0 {DEVICE} w={WIDTH_UM} l={length} {device_geometry(WIDTH_UM)}")
            saves += [f"i(vsense{side}{pair})", internal(name)]
    lines.append(".save " + " ".join(saves))
    currents = " ".join(item for item in saves if item.startswith("i("))
    thresholds = " ".join(item for item in saves if item.startswith("@"))
    lines.append(control_block(f"op\nwrdata current.txt {currents}\nwrdata vth.txt {thresholds}"))
    return "\n".join(lines)


def lengths(quick):
    return (0.25, 0.5) if quick else LENGTHS_UM


def jobs(quick):
    return [Job(f"mismatch_l{index}", deck(length, FIRST_SEED + index), ["current.txt", "vth.txt"])
            for index, length in enumerate(lengths(quick))]


def pair_statistics(vth_upper, vth_lower, current_upper, current_lower):
    """sigma of Delta V_th and of ln(I_upper/I_lower) over a sample of pairs."""
    current_upper = np.asarray(current_upper, dtype=float)
    current_lower = np.asarray(current_lower, dtype=float)
    if np.any(current_upper <= 0) or np.any(current_lower <= 0):
        raise measure.MeasureError("leakage current must be positive")
    delta_v = np.asarray(vth_upper, dtype=float) - np.asarray(vth_lower, dtype=float)
    log_ratio = np.log(current_upper / current_lower)
    return measure.sigma(delta_v, PAIRS), measure.sigma(log_ratio, PAIRS)


def build(results, quick, context):
    eta_tt = context["eta_tt"]
    header = ["corner", "temp_c", "w_um", "l_um", "pairs", "seed", "sigma_delta_v", "sigma_ln_ratio",
              "sigma_delta_from_current_v", "eta", "two_eta_over_sigma_per_v", "least"]
    rows = []
    for index, length in enumerate(lengths(quick)):
        outputs = results[f"mismatch_l{index}"]
        current, vth = outputs["current.txt"], outputs["vth.txt"]
        picks = {}
        for side in ("upper", "lower"):
            picks[side] = (
                np.array([column(vth, internal(f"x{side}{pair}"))[0] for pair in range(PAIRS)]),
                np.array([column(current, f"i(vsense{side}{pair})")[0] for pair in range(PAIRS)]),
            )
        sigma_v, sigma_ln = pair_statistics(picks["upper"][0], picks["lower"][0],
                                            picks["upper"][1], picks["lower"][1])
        if (WIDTH_UM, length) not in eta_tt:
            raise KeyError(f"no tt eta for W={WIDTH_UM} L={length}")
        n, eta, _ = eta_tt[(WIDTH_UM, length)]
        from_current = sigma_ln * n * measure.thermal_voltage(TEMP_C)
        figure = 2 * eta / sigma_v
        rows.append(["tt", TEMP_C, WIDTH_UM, length, PAIRS, FIRST_SEED + index, sigma_v, round(sigma_ln, 5),
                     from_current, eta, round(figure, 4), 0])
    best = measure.least_index([row[10] for row in rows])
    rows[best][-1] = 1
    context["chosen_length_um"] = rows[best][3]
    return header, rows
