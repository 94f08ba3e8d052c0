import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

TAIL = 6            # settled cycles at the end of a record, for its offset and noise
NOISE_FLOOR = 4.0   # cycles fitted stay above this many noise rms
MIN_FIT = 3


class BadRecord(ValueError):
    pass


# SAMPLED LOOP

@dataclass(frozen=True)
class SampledLoop:
    """Loop sampled at the reference, linearised.

    g is the fraction of the phase error that the proportional path removes a
    cycle. ki is the integral path's change of the divided period a cycle, per
    unit of phase error, with the bang-bang decision linearised.
    """
    g: float
    ki: float
    fref: float

    def __post_init__(self):
        if not 0 < self.g < 2 or not self.ki >= 0 or not self.fref > 0:
            raise ValueError(f"no stable loop at g = {self.g}, ki = {self.ki}")

    def open(self, f):
        z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / self.fref)
        return self.g / (z - 1) + self.ki * z / (z - 1) ** 2

    def transfer(self, f):
        """Reference phase to output phase."""
        loop = self.open(f)
        return loop / (1 + loop)

    def error(self, f):
        """DCO phase to output phase, 1 - transfer."""
        return 1 / (1 + self.open(f))

    def _grid(self, points=20000):
        return np.linspace(self.fref * 1e-5, self.fref / 2, points)

    def bandwidth(self):
        """Lowest frequency at which the closed loop falls 3 dB below its value at DC."""
        f = self._grid()
        gain = np.abs(self.transfer(f))
        below = np.nonzero(gain <= 1 / math.sqrt(2))[0]
        if below.size == 0:
            raise ValueError("the closed loop does not fall 3 dB below fref/2")
        k = below[0]
        if k == 0:
            return float(f[0])
        # linear in gain between the two grid points
        return float(np.interp(1 / math.sqrt(2), [gain[k], gain[k - 1]], [f[k], f[k - 1]]))

    def peaking_db(self):
        return max(0.0, float(20 * np.log10(np.max(np.abs(self.transfer(self._grid()))))))


def bang_bang_ki(sigma, lsb_hz, k, fdco, fref):
    """Linearised integral gain of a bang-bang detector whose phase error has rms sigma.

    A Gaussian error of rms sigma gives the decision a slope of sqrt(2/pi)/sigma,
    and each decision moves the DCO by 2^-k fine LSB, which shifts the divided
    edge by Tref * df / fdco a cycle.
    """
    if not sigma > 0 or not lsb_hz > 0 or not fdco > 0 or not fref > 0:
        raise ValueError("sigma, LSB, fdco and fref must be positive")
    return math.sqrt(2 / math.pi) / sigma * (lsb_hz * 2.0 ** -k) / (fdco * fref)


# PHASE-STEP RECORD

@dataclass(frozen=True)
class Decay:
    g: float            # per-cycle correction
    cycles: int         # cycles fitted
    offset: float       # settled phase error
    noise: float        # rms about it


def fit_decay(errors):
    """Per-cycle correction g of a phase-error record that starts at a step.

    The settled offset and noise come from the last TAIL cycles. The fit takes
    the cycles from the first one, while the error less the offset keeps its
    sign and stays above NOISE_FLOOR times the noise, and fits a straight line
    e[n] = e[0] (1 - g)^n to them, so that the largest cycles weigh most.
    """
    e = np.asarray(errors, dtype=float)
    if e.ndim != 1 or e.size < TAIL + MIN_FIT:
        raise BadRecord(f"a phase-step record needs at least {TAIL + MIN_FIT} cycles")
    if not np.all(np.isfinite(e)):
        raise BadRecord("the phase-step record holds a value that is not a number")
    offset = float(np.mean(e[-TAIL:]))
    noise = float(np.std(e[-TAIL:]))
    x = e - offset
    sign = np.sign(x[0])
    if sign == 0:
        raise BadRecord("the record starts with no phase error")
    limit = max(NOISE_FLOOR * noise, 1e-3 * abs(x[0]))
    used = 0
    while used < x.size - TAIL and x[used] * sign > limit:
        used += 1
    if used < MIN_FIT:
        raise BadRecord(f"only {used} cycles lie above the noise ({limit:.3g})")
    n = np.arange(used)
    y = x[:used] * sign
    slope, start = np.polyfit(n, np.log(y), 1)

    # in units of the first cycle, since the fit's tolerances are absolute
    def residual(p):
        return p[0] * np.exp(p[1] * n) - y / y[0]

    fitted = least_squares(residual, [math.exp(start) / y[0], slope])
    if not fitted.success:
        raise BadRecord(f"the decay fit failed: {fitted.message}")
    g = 1.0 - math.exp(fitted.x[1])
    if not 0 < g < 2:
        raise BadRecord(f"the record does not decay (g = {g:.3f})")
    return Decay(g, used, offset, noise)


def agreement_pct(g_model, g_transistor):
    """Relative difference of two per-cycle corrections, over the smaller one.

    Taking the smaller makes the figure the same in either order, so a model at
    0.25 against transistors at 0.30 reads as 20%, as does the reverse.
    """
    values = (float(g_model), float(g_transistor))
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise BadRecord(f"corrections must be positive numbers, not {values}")
    return 100.0 * abs(values[0] - values[1]) / min(values)
