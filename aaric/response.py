import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

TAIL = 6            # settled cycles at the end of a record, for its offset and noise
NOISE_FLOOR = 4.0   # cycles fitted stay above this many noise rms
MIN_FIT = 3
MODEL_TAIL = 20     # settled cycles at the end of the model's long record
LOG_RATIOS = np.linspace(math.log(0.01), math.log(1.5), 400)   # log (1 - g) searched, g from 0.99 to -0.5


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


def _record(errors, shortest, name):
    e = np.asarray(errors, dtype=float)
    if e.ndim != 1 or e.size < shortest:
        raise BadRecord(f"the {name} record needs at least {shortest} cycles")
    if not np.all(np.isfinite(e)):
        raise BadRecord(f"the {name} record holds a value that is not a number")
    return e


def fit_decay(errors):
    """Per-cycle correction g of a phase-error record that starts at a step.

    The settled offset and noise come from the last TAIL cycles. The fit takes
    the cycles from the first one, while the error less the offset keeps its
    sign and stays above NOISE_FLOOR times the noise, and fits a straight line
    e[n] = e[0] (1 - g)^n to them, so that the largest cycles weigh most.
    """
    e = _record(errors, TAIL + MIN_FIT, "phase-step")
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


# COMMON WINDOW

@dataclass(frozen=True)
class CommonDecay:
    g_model: float              # per-cycle corrections
    g_transistors: float
    upper: float                # s, window on the error above each record's offset
    lower: float
    cycles_model: range         # cycles of each record inside the window
    cycles_transistors: range
    offset_model: float         # s, settled phase error
    offset_transistors: float
    noise_model: float          # s rms
    noise_transistors: float


def _exponential(n, y, free_offset):
    """Least squares of y = a r^n, plus an offset c if free_offset, as (g, c, residual rms).

    For a given r the fit is linear in a and c, so only r is searched, first on
    a grid for the bracket of the least squares and then inside it. The free
    offset then stays well conditioned on a record that ends unsettled.
    """
    n = np.asarray(n, dtype=float)
    scale = float(np.max(np.abs(y)))
    if not scale > 0:
        raise BadRecord("the record holds no phase error")
    values = np.asarray(y, dtype=float) / scale
    centred = values - np.mean(values) if free_offset else values

    # residual at each log r, with a and c eliminated
    def squares(s):
        basis = np.exp(np.outer(np.atleast_1d(s), n))
        if free_offset:
            basis -= np.mean(basis, axis=1, keepdims=True)
        power = np.sum(basis * basis, axis=1)
        explained = np.divide((basis @ centred) ** 2, power, out=np.zeros_like(power), where=power > 0)
        return float(centred @ centred) - explained

    k = int(np.argmin(squares(LOG_RATIOS)))
    if k in (0, LOG_RATIOS.size - 1):
        raise BadRecord(f"the decay fit ends at its bound of g = {1 - math.exp(LOG_RATIOS[k]):.2f}")
    fitted = minimize_scalar(lambda s: squares(s)[0], bounds=(LOG_RATIOS[k - 1], LOG_RATIOS[k + 1]),
                             method="bounded", options={"xatol": 1e-9})
    if not fitted.success:
        raise BadRecord(f"the decay fit failed: {fitted.message}")
    g = 1.0 - math.exp(fitted.x)
    if not 0 < g < 2:
        raise BadRecord(f"the record does not decay (g = {g:.3f})")

    # offset and rms at the best r
    columns = [np.exp(fitted.x * n)] + ([np.ones_like(n)] if free_offset else [])
    basis = np.column_stack(columns)
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    residual = values - basis @ coefficients
    offset = float(coefficients[1]) * scale if free_offset else 0.0
    rms = scale * math.sqrt(float(residual @ residual) / max(n.size - len(columns), 1))
    return g, offset, rms


def settled_offset(step_errors, lock_errors):
    """Settled phase error of one loop from a step record and a record started near lock, as (offset, g, rms).

    Both records are fitted together with one decay and one offset, e[n] =
    offset + a (1 - g)^n for the step and offset + b (1 - g)^n for the other,
    so a record started a little off its own settled error still gives the
    offset, and a short step record needs no tail of its own.
    """
    step = _record(step_errors, MIN_FIT, "step")
    lock = _record(lock_errors, MIN_FIT, "lock")
    scale = float(np.max(np.abs(step)))
    if not scale > 0:
        raise BadRecord("the step record holds no phase error")
    values = np.concatenate((step, lock)) / scale
    n_step, n_lock = np.arange(step.size), np.arange(lock.size)
    ones = np.ones(step.size + lock.size)

    def basis(s):
        return np.column_stack((ones, np.concatenate((np.exp(s * n_step), np.zeros(lock.size))),
                                np.concatenate((np.zeros(step.size), np.exp(s * n_lock)))))

    def squares(s):
        residual = values - basis(s) @ np.linalg.lstsq(basis(s), values, rcond=None)[0]
        return float(residual @ residual)

    grid = np.array([squares(s) for s in LOG_RATIOS])
    k = int(np.argmin(grid))
    if k in (0, LOG_RATIOS.size - 1):
        raise BadRecord(f"the joint decay fit ends at its bound of g = {1 - math.exp(LOG_RATIOS[k]):.2f}")
    fitted = minimize_scalar(squares, bounds=(LOG_RATIOS[k - 1], LOG_RATIOS[k + 1]), method="bounded",
                             options={"xatol": 1e-9})
    if not fitted.success:
        raise BadRecord(f"the joint decay fit failed: {fitted.message}")
    g = 1.0 - math.exp(fitted.x)
    if not 0 < g < 2:
        raise BadRecord(f"the records do not decay (g = {g:.3f})")
    coefficients = np.linalg.lstsq(basis(fitted.x), values, rcond=None)[0]
    rms = scale * math.sqrt(squares(fitted.x) / max(values.size - 4, 1))
    return float(coefficients[0]) * scale, g, rms


def _inside(x, lower, upper):
    """Cycles from the first while the error stays above lower, less those at the start above upper."""
    end = 0
    while end < x.size and x[end] > lower:
        end += 1
    start = 0
    while start < end and x[start] > upper:
        start += 1
    return range(start, end)


def fit_common(model_errors, transistor_errors, offset_transistors=None):
    """Per-cycle corrections of the model and the transistors over one window of phase error.

    The window's two bounds are errors above each record's own settled offset,
    and the same two hold for both records. The upper bound is the smaller of
    the two first errors, the lower NOISE_FLOOR times the larger of the two
    noises, so each record is fitted over just its cycles between them, with
    e[n] = offset + a (1 - g)^n and the largest cycles weighing most. The
    transistors' offset is offset_transistors where it is given, a settled
    error measured apart from the record.
    """
    model = _record(model_errors, MODEL_TAIL + MIN_FIT, "model")
    transistors = _record(transistor_errors, TAIL + MIN_FIT, "transistor")

    # model offset, from its settled tail
    tail = model[-MODEL_TAIL:]
    offset_model = float(np.mean(tail))
    noise_model = float(np.std(tail))
    trend = np.polyfit(np.arange(MODEL_TAIL), tail, 1)
    drift = abs(trend[0]) * (MODEL_TAIL - 1)
    spread = float(np.std(tail - np.polyval(trend, np.arange(MODEL_TAIL))))
    if drift > max(NOISE_FLOOR * spread, 1e-3 * abs(model[0] - offset_model)):
        raise BadRecord(f"the model drifts by {drift:.3g} over its last {MODEL_TAIL} cycles")

    # The transistor record ends before it settles, so its offset is fitted
    # with the decay over the whole record rather than read from its tail,
    # unless it is given, and is then held for the fit in the window. A free
    # offset over the window alone scatters more, and the model's offset need
    # not be the transistors'. On a short record the free offset leans towards
    # the decay's tail, so a settled error measured apart is held where there
    # is one.
    if offset_transistors is None:
        _, offset_transistors, noise_transistors = _exponential(np.arange(transistors.size), transistors, True)
    else:
        offset_transistors = float(offset_transistors)
        if not math.isfinite(offset_transistors):
            raise BadRecord(f"the transistors' offset {offset_transistors} is not a number")
        _, _, noise_transistors = _exponential(np.arange(transistors.size), transistors - offset_transistors, False)

    # step sign
    x_model = model - offset_model
    x_transistors = transistors - offset_transistors
    signs = np.sign([x_model[0], x_transistors[0]])
    if 0 in signs:
        raise BadRecord("a record starts with no phase error")
    if signs[0] != signs[1]:
        raise BadRecord("the two records start with errors of opposite sign")
    x_model = x_model * signs[0]
    x_transistors = x_transistors * signs[0]

    # common window
    upper = float(min(x_model[0], x_transistors[0]))
    lower = max(NOISE_FLOOR * max(noise_model, noise_transistors), 1e-3 * upper)
    if not upper > lower:
        raise BadRecord(f"a record starts at {upper:.3g}, within the noise ({lower:.3g})")
    cycles_model = _inside(x_model, lower, upper)
    cycles_transistors = _inside(x_transistors, lower, upper)
    for name, cycles in (("model", cycles_model), ("transistor", cycles_transistors)):
        if len(cycles) < MIN_FIT:
            raise BadRecord(f"only {len(cycles)} cycles of the {name} record lie between "
                            f"{lower:.3g} and {upper:.3g}")

    # decay in the window
    g_model = _exponential(cycles_model, x_model[cycles_model], False)[0]
    g_transistors = _exponential(cycles_transistors, x_transistors[cycles_transistors], False)[0]
    return CommonDecay(g_model, g_transistors, upper, lower, cycles_model, cycles_transistors,
                       offset_model, offset_transistors, noise_model, noise_transistors)
