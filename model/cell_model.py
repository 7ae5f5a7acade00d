# ------------------------------------------------------------------ #
# cell_model.py  equations of the leakage cell and its read          #
# ------------------------------------------------------------------ #

import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
ELECTRON_CHARGE = 1.602176634e-19
ROWS = 16
COLUMNS = 16
BITS = ROWS * COLUMNS
WEAK_VOLTS = 0.1
BAND = 0.1


class ModelError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# ---------------------------------------------------------------- leaker pair
# Each leaker carries I_leak exp(+-lambda/2) exp((V_DS - VDD/2) / V') at its
# own drain bias, times its saturation factor 1 - exp(-V_DS / V_T). V' is
# V_A + VDD/2 = n V_T / eta, and lambda = dVth / (n V_T) is the pair's
# threshold mismatch in units of n V_T, positive where the upper leaker
# leaks more.

def relaxation_voltage(rail_over_slope, half):
    """V' from the current at a rail: with X at VSS only the upper leaker
    conducts, at V_DS = VDD, so 2 I(VSS) / g = V' exp(half / V') for a
    balanced pair."""
    if not rail_over_slope > half * math.e:
        raise ModelError(f"rail current over slope {rail_over_slope:.4g} V is below e VDD/2:"
                         " no relaxation voltage")
    low, high = half, 1e3 * half
    for _ in range(200):
        middle = 0.5 * (low + high)
        if middle * math.exp(half / middle) < rail_over_slope:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def log_ratio_from_hold(i0, slope, v_relax):
    """lambda from the net current I0 and slope g at VDD/2:
    I0 / (g V') = tanh(lambda / 2)."""
    ratio = np.asarray(i0, dtype=float) / (np.asarray(slope, dtype=float) * v_relax)
    if np.any(np.asarray(slope) <= 0) or np.any(np.abs(ratio) >= 1):
        raise ModelError("a held cell has no stable equilibrium (I0 beyond g V' or g not positive)")
    return 2 * np.arctanh(ratio)


def leakage_from_hold(i0, slope, v_relax):
    """I_leak: mean current of one leaker of a balanced pair at VDD/2."""
    lam = log_ratio_from_hold(i0, slope, v_relax)
    return float(np.mean(np.asarray(slope) * v_relax / (2 * np.cosh(lam / 2))))


def log_ratio_from_current(i0, i_leak):
    """lambda of a cell whose net current at VDD/2 is I0 = 2 I_leak sinh(lambda / 2)."""
    return 2 * np.arcsinh(np.asarray(i0, dtype=float) / (2 * i_leak))


def net_current(x, lam, i_leak, v_relax, supply, vt):
    """Current into X from both leakers, X in volts above VSS."""
    u = (x - supply / 2) / v_relax
    upper = np.exp(lam / 2 - u) * -np.expm1(-(supply - x) / vt)
    lower = np.exp(u - lam / 2) * -np.expm1(-x / vt)
    return i_leak * (upper - lower)


def unclipped_offset(lam, v_relax):
    """X_eq - VDD/2 = dVth / (2 eta) away from the rails."""
    return v_relax * np.asarray(lam, dtype=float) / 2


def equilibrium(lam, v_relax, supply, vt, iterations=40):
    """X_eq: the net current is zero; it falls monotonically from VSS to VDD,
    and the saturation factors clip X_eq a few V_T from the rails."""
    lam = np.asarray(lam, dtype=float)
    low = np.zeros_like(lam)
    high = np.full_like(lam, supply)
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        above = net_current(middle, lam, 1.0, v_relax, supply, vt) > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return 0.5 * (low + high)


def relaxation_time(c_x, v_relax, i_leak):
    """tau = C_X (V_A + VDD/2) / (2 I_leak) near the equilibrium of a balanced cell."""
    return c_x * v_relax / (2 * i_leak)


def band_time(x_start, lam, i_leak, c_x, v_relax, supply, vt, band=BAND, points=401):
    """Time for |X - X_eq| to fall from its start to the band share of it.

    X moves monotonically, so t = integral of C_X dX / I(X). It is taken
    over s = ln|X - X_eq|, where the integrand stays smooth up to the band."""
    x_start = np.asarray(x_start, dtype=float)
    lam = np.broadcast_to(np.asarray(lam, dtype=float), x_start.shape)
    x_eq = equilibrium(lam, v_relax, supply, vt)
    distance = x_start - x_eq
    sign = np.sign(distance)
    magnitude = np.maximum(np.abs(distance), 1e-15)
    steps = np.linspace(0.0, 1.0, points)[:, None]
    s = np.log(magnitude) + steps * math.log(band)
    x = x_eq + sign * np.exp(s)
    current = net_current(x, lam, i_leak, v_relax, supply, vt)
    if np.any(sign * current >= 0):
        raise ModelError("a cell does not move toward its equilibrium")
    integrand = c_x * sign * np.exp(s) / current
    ds = math.log(band) / (points - 1)
    times = ds * (np.sum(integrand, axis=0) - 0.5 * (integrand[0] + integrand[-1]))
    return np.where(np.abs(distance) > 0, times, 0.0)


# ---------------------------------------------------------------- noise

def noise_sigma(frequency, current_density, slope, c_x):
    """rms noise of X from the current noise into it: the density S_I(f)
    through the cell's own pole, integrated over the given band and, above
    it, with S_I held at its last value."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(current_density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ModelError("noise spectrum is not rising in frequency with a non-negative density")
    omega_c = 2 * math.pi * c_x
    voltage = density / (slope ** 2 + (omega_c * frequency) ** 2)
    inside = np.sum(0.5 * (voltage[1:] + voltage[:-1]) * np.diff(frequency))
    top = frequency[-1]
    above = density[-1] / (omega_c * slope) * (math.pi / 2 - math.atan(omega_c * top / slope))
    return math.sqrt(inside + above)


def shot_noise_sigma(v_relax, c_x):
    """Full shot noise of both leakers, sqrt(q V' / (2 C_X))."""
    return math.sqrt(ELECTRON_CHARGE * v_relax / (2 * c_x))


# ---------------------------------------------------------------- dies

@dataclass
class Point:
    """Block figures of one temperature and supply point."""
    temp: float
    supply: float
    v_relax: float
    i_leak: float
    c_x: float
    gain: float = 1.0
    shift: float = 0.0
    residual: float = 0.0
    noise: float = 0.0


@dataclass
class Offset:
    """A read offset referred to X, drawn once for each cell or each column.
    At point p it is mean[p] + sigma * gain[p] * z + residual[p] * w, with z
    common to every point and w drawn anew at each."""
    name: str
    level: str
    mean: list
    sigma: float
    gain: list
    residual: list


@dataclass
class Model:
    points: list
    lam_mean: float
    lam_sigma: float
    own: int
    offsets: list = field(default_factory=list)

    def check(self):
        if not self.points:
            raise ModelError("no points")
        if not 0 <= self.own < len(self.points):
            raise ModelError(f"own point {self.own} out of range")
        if not self.lam_sigma > 0:
            raise ModelError("no mismatch spread")
        for offset in self.offsets:
            if offset.level not in ("cell", "column"):
                raise ModelError(f"offset {offset.name}: level {offset.level}")
            sizes = {len(offset.mean), len(offset.gain), len(offset.residual)}
            if sizes != {len(self.points)}:
                raise ModelError(f"offset {offset.name}: not one value a point")


def thresholds(model, generator, dies):
    """Read threshold of every cell at every point, against VDD/2."""
    columns = np.arange(BITS) % COLUMNS
    total = np.zeros((len(model.points), dies, BITS))
    shape = (dies, BITS)
    for offset in model.offsets:
        def draw():
            if offset.level == "cell":
                return generator.standard_normal(shape)
            return generator.standard_normal((dies, COLUMNS))[:, columns]
        common = draw()
        for index in range(len(model.points)):
            total[index] += (offset.mean[index] + offset.sigma * offset.gain[index] * common
                             + offset.residual[index] * draw())
    return total


def simulate_dies(model, dies, seed):
    """Equilibria, thresholds and bits of the modelled dies at every point."""
    model.check()
    generator = np.random.default_rng(seed)
    lam0 = model.lam_mean + model.lam_sigma * generator.standard_normal((dies, BITS))
    threshold = thresholds(model, generator, dies)
    equilibria, bits, noisy, plain = [], [], [], []
    for index, point in enumerate(model.points):
        lam = point.shift + point.gain * lam0 + point.residual * generator.standard_normal((dies, BITS))
        x_eq = equilibrium(lam, point.v_relax, point.supply, thermal_voltage(point.temp))
        level = point.supply / 2 + threshold[index]
        noise = point.noise * generator.standard_normal((dies, BITS))
        equilibria.append(x_eq)
        bits.append(x_eq > level)
        noisy.append(x_eq + noise > level)
        plain.append(x_eq > point.supply / 2)
    return {"x_eq": np.array(equilibria), "threshold": threshold, "bits": np.array(bits),
            "noisy": np.array(noisy), "plain": np.array(plain)}


def mean_hamming(bits):
    """Mean fractional distance over all pairs of dies (dies x bits)."""
    bits = np.asarray(bits, dtype=bool)
    dies = bits.shape[0]
    if dies < 2:
        raise ModelError("a Hamming distance needs two dies")
    ones = bits.sum(axis=0).astype(float)
    pairs = dies * (dies - 1) / 2
    return float(np.sum(ones * (dies - ones)) / (pairs * bits.shape[1]))


def flipped_share(bits):
    """Share of bits whose reading at any point differs from point 0
    (points x dies x bits)."""
    bits = np.asarray(bits, dtype=bool)
    return float(np.mean(np.any(bits != bits[0], axis=0)))


def die_figures(model, dies, seed):
    result = simulate_dies(model, dies, seed)
    own = model.own
    point = model.points[own]
    margin = result["x_eq"][own] - (point.supply / 2 + result["threshold"][own])
    return {
        "hd_mean": mean_hamming(result["bits"][own]),
        "flips_pct": 100 * flipped_share(result["bits"]),
        "flips_noise_pct": 100 * flipped_share(result["noisy"]),
        "flips_cell_pct": 100 * flipped_share(result["plain"]),
        "ones_share": float(np.mean(result["bits"][own])),
        "weak_bits": float(np.mean(np.sum(np.abs(margin) < WEAK_VOLTS, axis=1))),
        "x_spread_mv": 1e3 * float(np.std(result["x_eq"][own] - point.supply / 2)),
    }
