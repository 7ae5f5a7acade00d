# ------------------------------------------------------------------ #
# measure.py  Figures from simulator output: fits, crossings, spread #
# ------------------------------------------------------------------ #

import math
import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


class MeasureError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def _finite_arrays(*arrays):
    result = []
    for array in arrays:
        values = np.asarray(array, dtype=float)
        if values.ndim != 1 or values.size == 0:
            raise MeasureError("expected a non-empty 1-D array")
        if not np.all(np.isfinite(values)):
            raise MeasureError("array holds NaN or infinity")
        result.append(values)
    if len({values.size for values in result}) != 1:
        raise MeasureError("arrays differ in length")
    return result


# ------------------------------------------------------------------ #
# slope fits                                                         #
# ------------------------------------------------------------------ #

def log_slope(x, y, x_low, x_high, min_points=3):
    """Least-squares slope of ln|y| against x over x_low <= x <= x_high."""
    x, y = _finite_arrays(x, y)
    window = (x >= x_low - 1e-12) & (x <= x_high + 1e-12)
    if np.count_nonzero(window) < min_points:
        raise MeasureError(f"fewer than {min_points} points in [{x_low}, {x_high}]")
    magnitude = np.abs(y[window])
    if np.any(magnitude <= 0):
        raise MeasureError("zero current inside the fit window")
    signs = np.sign(y[window])
    if not np.all(signs == signs[0]):
        raise MeasureError("current changes sign inside the fit window")
    slope, _ = np.polyfit(x[window], np.log(magnitude), 1)
    return float(slope)


def slope_factor(vgs, current, temp_c, center=0.0, half_width=0.05):
    """Subthreshold slope factor n from d ln I / d V_GS around center."""
    slope = log_slope(vgs, current, center - half_width, center + half_width)
    if slope <= 0:
        raise MeasureError("current does not rise with V_GS")
    return 1.0 / (thermal_voltage(temp_c) * slope)


def dibl_eta(vds, current, n, temp_c, vds_low=0.3, vds_high=1.5):
    """DIBL coefficient eta = n V_T d ln I / d V_DS."""
    slope = log_slope(vds, current, vds_low, vds_high)
    if slope <= 0:
        raise MeasureError("current does not rise with V_DS")
    return n * thermal_voltage(temp_c) * slope


def early_voltage(n, eta, temp_c, vdd):
    """V_A = n V_T / eta - VDD/2, the cell's relaxation voltage."""
    if eta <= 0:
        raise MeasureError("eta must be positive")
    return n * thermal_voltage(temp_c) / eta - vdd / 2.0


def derivative(x, y):
    x, y = _finite_arrays(x, y)
    if x.size < 3 or np.any(np.diff(x) <= 0):
        raise MeasureError("x must rise monotonically over at least 3 points")
    return np.gradient(y, x)


def gm_over_id(vgs, current):
    """gm/ID in 1/V from a V_GS sweep, current magnitude taken."""
    vgs, current = _finite_arrays(vgs, current)
    magnitude = np.abs(current)
    if np.any(magnitude <= 0):
        raise MeasureError("zero current in the sweep")
    return derivative(vgs, magnitude) / magnitude


def output_conductance(current_low, current_high, vds_step):
    """gds from two V_DS sweeps a step apart, current magnitudes taken."""
    current_low, current_high = _finite_arrays(current_low, current_high)
    if vds_step <= 0:
        raise MeasureError("V_DS step must be positive")
    return (np.abs(current_high) - np.abs(current_low)) / vds_step


# ------------------------------------------------------------------ #
# crossings                                                          #
# ------------------------------------------------------------------ #

def crossing_time(time, signal, level, edge, after=None):
    """First time after `after` at which signal crosses level on edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time, signal = _finite_arrays(time, signal)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    start = time[0] if after is None else after
    offset = signal - level
    for index in range(1, time.size):
        if time[index] < start:
            continue
        before, now = offset[index - 1], offset[index]
        if edge == "rise" and before < 0 <= now:
            pass
        elif edge == "fall" and before > 0 >= now:
            pass
        else:
            continue
        fraction = before / (before - now)
        crossing = time[index - 1] + fraction * (time[index] - time[index - 1])
        if crossing >= start:
            return float(crossing)
    raise MeasureError(f"no {edge} crossing of {level} after {start}")


def delay(time, reference, reference_level, reference_edge,
          target, target_level, target_edge):
    """Time from the reference crossing to the next target crossing."""
    start = crossing_time(time, reference, reference_level, reference_edge)
    end = crossing_time(time, target, target_level, target_edge, after=start)
    return end - start


def transition_time(time, signal, low, high, edge):
    """Time between the low and high levels (10-90 % when given so)."""
    if high <= low:
        raise MeasureError("high level must exceed low level")
    if edge == "rise":
        first = crossing_time(time, signal, low, "rise")
        return crossing_time(time, signal, high, "rise", after=first) - first
    if edge == "fall":
        first = crossing_time(time, signal, high, "fall")
        return crossing_time(time, signal, low, "fall", after=first) - first
    raise MeasureError(f"edge must be rise or fall, not {edge!r}")


def switching_threshold(vin, vout):
    """V_M of an inverter: where its falling transfer curve meets vout = vin."""
    vin, vout = _finite_arrays(vin, vout)
    difference = vout - vin
    crossings = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
    if crossings.size != 1:
        raise MeasureError(f"expected one falling crossing of vout = vin, found {crossings.size}")
    index = crossings[0]
    before, after = difference[index], difference[index + 1]
    fraction = before / (before - after)
    return float(vin[index] + fraction * (vin[index + 1] - vin[index]))


# ------------------------------------------------------------------ #
# spread and worst case                                              #
# ------------------------------------------------------------------ #

def sigma(values, min_count=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < max(min_count, 2):
        raise MeasureError(f"need at least {max(min_count, 2)} samples")
    if not np.all(np.isfinite(values)):
        raise MeasureError("sample holds NaN or infinity")
    return float(np.std(values, ddof=1))


def worst_index(values):
    """Index of the value farthest from zero."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("need finite values to pick a worst")
    return int(np.argmax(np.abs(values)))


def least_index(values):
    """Index of the smallest value (the best of a figure of merit)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("need finite values to pick the least")
    return int(np.argmin(values))


def spread(values):
    """Largest move of a figure: max minus min."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("need at least two finite values for a spread")
    return float(values.max() - values.min())


def linear_match(x, y, target):
    """x at which the least-squares line through (x, y) reaches target."""
    x, y = _finite_arrays(x, y)
    if x.size < 2:
        raise MeasureError("need two points for a line")
    slope, intercept = np.polyfit(x, y, 1)
    if slope == 0 or not math.isfinite(slope):
        raise MeasureError("flat line never reaches the target")
    return float((target - intercept) / slope)
