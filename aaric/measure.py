import math
from pathlib import Path

import numpy as np


# WAVEFORM FILES

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns=None, scale="time"):
    """Read a file written by the ngspice command wrdata.

    Each vector is expected with its own scale column, as wrdata writes it,
    or with one shared scale column when the header shows that wr_singlescale
    was set. The header line that wr_vecnames adds is optional. With a header,
    ``columns`` selects vectors by name (case is ignored). Without one, the
    vectors are named by ``columns`` in file order, or vector1, vector2 and so
    on. The scale is returned under its header name, or under ``scale``.

    A missing file raises FileNotFoundError. An empty file, a row of the wrong
    width, a field that is not a finite number, scale columns that disagree and
    complex vectors raise ValueError.
    """
    path = Path(path)
    rows = [(number, line.split())
            for number, line in enumerate(path.read_text().splitlines(), 1)
            if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty file")

    header = None
    if not _is_number(rows[0][1][0]):
        header = rows.pop(0)[1]
    if not rows:
        raise ValueError(f"{path}: header but no data")

    width = len(rows[0][1])
    values = np.empty((len(rows), width))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} columns where {width} were expected")
        try:
            values[index] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not np.all(np.isfinite(values[index])):
            raise ValueError(f"{path}:{number}: non-finite value")

    # Layout
    if header is not None:
        if len(header) != width:
            raise ValueError(f"{path}: header has {len(header)} names for {width} columns")
        scale = header[0]
        paired = width % 2 == 0 and all(name == scale for name in header[::2])
        names = header[1::2] if paired else header[1:]
        if len(set(name.lower() for name in names)) != len(names):
            raise ValueError(f"{path}: repeated vector name (complex data is not supported)")
    else:
        paired = True
        if width % 2:
            raise ValueError(f"{path}: {width} columns, but wrdata writes scale and value pairs")
        names = None

    if paired:
        for index in range(2, width, 2):
            if not np.array_equal(values[:, 0], values[:, index]):
                raise ValueError(f"{path}: scale column {index + 1} differs from column 1")
        data = values[:, 1::2]
    else:
        data = values[:, 1:]

    # Names
    count = data.shape[1]
    if names is None:
        names = list(columns) if columns is not None else [f"vector{k + 1}" for k in range(count)]
        if len(names) != count:
            raise ValueError(f"{path}: {count} vectors but {len(names)} names")
        selected = {name: k for k, name in enumerate(names)}
    else:
        lookup = {name.lower(): k for k, name in enumerate(names)}
        wanted = names if columns is None else list(columns)
        missing = [name for name in wanted if name.lower() not in lookup]
        if missing:
            raise ValueError(f"{path}: no vector {', '.join(missing)} (file has {', '.join(names)})")
        selected = {name: lookup[name.lower()] for name in wanted}

    result = {scale: values[:, 0].copy()}
    for name, k in selected.items():
        result[name] = data[:, k].copy()
    return result


# EDGES AND PERIODS

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be 1-D arrays of the same length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, by linear interpolation.

    A sample equal to level counts as above it, so rising and falling
    crossings always alternate.
    """
    t, v = _waveform(t, v)
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def cycle_edges(t, phase):
    """Times at which a phase in cycles passes each whole cycle, by linear interpolation.

    The phase may not fall by more than rounding, since an oscillator's phase
    only advances, nor pass two whole cycles between samples.
    """
    t, phase = _waveform(t, phase)
    if np.any(np.diff(phase) < -1e-6):
        raise ValueError("the phase falls")
    phase = np.maximum.accumulate(phase)
    whole = np.floor(phase)
    index = np.flatnonzero(whole[1:] > whole[:-1])
    if np.any(whole[index + 1] - whole[index] > 1):
        raise ValueError("the phase passes more than one cycle between two samples")
    fraction = (whole[index + 1] - phase[index]) / (phase[index + 1] - phase[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _rising_edges(t, v, level, skip):
    edges = crossings(t, v, level)[skip:]
    if edges.size < 2:
        raise ValueError(f"fewer than two rising crossings of {level} after skipping {skip}")
    return edges


def periods(t, v, level, skip=0):
    """Periods between successive rising crossings, after the first skip."""
    return np.diff(_rising_edges(t, v, level, skip))


def frequency(t, v, level, skip=0):
    """Mean frequency over the whole cycles after the first skip rising crossings."""
    edges = _rising_edges(t, v, level, skip)
    return (edges.size - 1) / (edges[-1] - edges[0])


def period_stats(t, v, level, skip=0):
    """Mean, standard deviation, minimum, maximum and count of the periods."""
    values = periods(t, v, level, skip)
    return {"mean": values.mean(), "std": values.std(), "min": values.min(),
            "max": values.max(), "count": values.size}


def duty_cycle(t, v, level, skip=0):
    """High time in percent of the period, over whole cycles from rising edge to rising edge."""
    rises = _rising_edges(t, v, level, skip)
    falls = crossings(t, v, level, rising=False)
    first_fall = np.searchsorted(falls, rises[:-1])
    high = falls[first_fall] - rises[:-1]
    return 100.0 * high.sum() / (rises[-1] - rises[0])


# LOOP PHASE

def _edges(edges, name, minimum=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} edges")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} holds a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return edges


def _nearest(ref, div):
    after = np.minimum(np.searchsorted(div, ref), div.size - 1)
    before = np.maximum(after - 1, 0)
    index = np.where(div[after] - ref <= ref - div[before], after, before)
    error = div[index] - ref
    outside = (ref < div[0]) | (ref > div[-1])
    error[outside] = np.nan
    index[outside] = -1
    return index, error


def phase_errors(ref_edges, div_edges, first_pair=False):
    """Phase error at every reference edge, in seconds.

    The error is the time of the nearest divided edge minus the reference
    edge, so it is positive when the divided clock lags and changes sign when
    the two lists are swapped. A reference edge outside the span of the
    divided edges has no error (NaN), because its true partner is missing
    from the record. With first_pair the record starts with the PFD idle, so
    the last reference edge ahead of the first divided edge is paired with it.
    """
    ref = _edges(ref_edges, "ref_edges", 1)
    div = _edges(div_edges, "div_edges", 1)
    errors = _nearest(ref, div)[1]
    ahead = np.flatnonzero(ref < div[0])
    if first_pair and ahead.size:
        errors[ahead[-1]] = div[0] - ref[ahead[-1]]
    return errors


def static_error(ref_edges, div_edges, last=10):
    """Mean phase error over the last reference edges that have one, in seconds."""
    if last < 1:
        raise ValueError("last must be at least 1")
    errors = phase_errors(ref_edges, div_edges)
    errors = errors[np.isfinite(errors)]
    if errors.size < last:
        raise ValueError(f"only {errors.size} phase errors, {last} needed")
    return errors[-last:].mean()


def locked_cycles(ref_edges, div_edges, dco_edges, ndiv, settle_tol=25e-12, error_tol=200e-12):
    """Number of locked reference cycles at the end of the record.

    Cycle k runs from reference edge k - 1 to reference edge k. It is locked
    when both edges have a phase error (see phase_errors), their nearest
    divided edges are successive ones, ndiv DCO edges fall between those two
    divided edges, the error at edge k is within error_tol and it differs from
    the error at edge k - 1 by at most settle_tol. The result counts the
    locked cycles that run unbroken up to the last cycle that can be judged.
    Cycles at the end whose edges fall outside the divided or DCO records are
    not judged.

    Each divided edge is tied to the DCO edge that launched it, found from the
    mean divider delay over the record, rather than counted between edges.
    A divider delay close to a whole DCO period would otherwise make the count
    flip between ndiv - 1 and ndiv + 1 on picoseconds of jitter.
    """
    ref = _edges(ref_edges, "ref_edges")
    div = _edges(div_edges, "div_edges")
    dco = _edges(dco_edges, "dco_edges")
    index, errors = _nearest(ref, div)

    # Launching DCO edges
    after = np.searchsorted(dco, div, side="right")
    covered = (after >= 1) & (after < dco.size)
    after = np.clip(after, 1, dco.size - 1)
    position = after - 1 + (div - dco[after - 1]) / (dco[after] - dco[after - 1])
    if not covered.any():
        raise ValueError("no divided edge falls inside the DCO record")
    offset = np.angle(np.exp(2j * np.pi * position[covered]).mean()) / (2 * np.pi)
    launch = np.round(position - offset).astype(int)

    # Judge each cycle
    previous, current = index[:-1], index[1:]
    judged = (previous >= 0) & (current >= 0)
    judged &= covered[previous] & covered[current]
    if not judged.any():
        raise ValueError("no reference cycle lies inside both the divided and DCO records")
    locked = judged & (current - previous == 1)
    locked &= launch[current] - launch[previous] == ndiv
    with np.errstate(invalid="ignore"):
        locked &= np.abs(errors[1:]) <= error_tol
        locked &= np.abs(np.diff(errors)) <= settle_tol

    locked = locked[:np.flatnonzero(judged)[-1] + 1]
    broken = np.flatnonzero(~locked)
    return int(locked.size - 1 - broken[-1]) if broken.size else int(locked.size)


# SPECTRUM

def spur_levels(dco_edges, fref, harmonics=(1,), subharmonics=(2, 3, 4)):
    """Phase-modulation spurs of the DCO, in dBc, keyed by frequency in Hz.

    The spurs are read at harmonics * fref and fref / subharmonics. The last
    whole number of reference cycles that is a multiple of every sub-harmonic
    is kept, and the DCO edge times in it are fitted by least squares to a
    straight line plus a sinusoid at every spur frequency. The deviation from
    the line is the phase modulation, and a sinusoid of peak theta radians
    gives sidebands at 20 log10(theta / 2) dBc.

    The line is fitted together with the sinusoids because a line fitted
    alone tilts to follow a spur of only a few cycles in the record and reads
    it low, by up to 8 dB when the record holds one cycle of it.
    """
    edges = _edges(dco_edges, "dco_edges", 3)
    if fref <= 0:
        raise ValueError("fref must be positive")
    if any(int(h) != h or h < 1 for h in harmonics) or any(int(m) != m or m < 1 for m in subharmonics):
        raise ValueError("harmonics and subharmonics must be positive integers")
    frequencies = list(dict.fromkeys([h * fref for h in harmonics] + [fref / m for m in subharmonics]))
    if not frequencies:
        raise ValueError("no spur frequency given")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    if max(frequencies) >= 0.5 / period:
        raise ValueError("a spur frequency lies above half the DCO frequency")

    # Whole reference cycles
    step = math.lcm(*(int(m) for m in subharmonics))
    cycles = step * math.floor(edges.size * period * fref / step + 1e-6)
    if cycles == 0:
        raise ValueError(f"record is shorter than the {step} reference cycles needed")
    count = int(round(cycles / (fref * period)))
    edges = edges[-count:]
    period = (edges[-1] - edges[0]) / (count - 1)

    # Line and sinusoids
    n = np.arange(count)
    basis = [np.ones(count), n]
    for f in frequencies:
        angle = 2 * np.pi * f * period * n
        basis += [np.cos(angle), np.sin(angle)]
    fit = np.linalg.lstsq(np.column_stack(basis), edges - edges[0], rcond=None)[0]
    theta = np.hypot(fit[2::2], fit[3::2]) * 2 * np.pi / fit[1]
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(theta / 2)
    return dict(zip(frequencies, levels.tolist()))


def spur_dbc(dco_edges, fref, harmonics=(1,), subharmonics=(2, 3, 4)):
    """Worst spur as (level in dBc, frequency in Hz); see spur_levels."""
    levels = spur_levels(dco_edges, fref, harmonics, subharmonics)
    worst = max(levels, key=levels.get)
    return levels[worst], worst


# PHASE NOISE

def integrate_jitter(f_hz, l_dbc_hz, f_lo, f_hi, f_carrier):
    """RMS jitter in seconds from single-sideband phase noise L(f) in dBc/Hz.

    L is interpolated linearly in log frequency, so each segment is a power
    law and is integrated exactly. The jitter is sqrt(2 * integral) divided by
    2 pi f_carrier. The data must cover f_lo to f_hi to within a part per
    million, which allows for frequencies printed to nine digits.
    """
    f = np.asarray(f_hz, dtype=float)
    level = np.asarray(l_dbc_hz, dtype=float)
    if f.ndim != 1 or f.shape != level.shape or f.size < 2:
        raise ValueError("f_hz and l_dbc_hz must be 1-D arrays of the same length, at least 2")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(level))):
        raise ValueError("phase noise holds a non-finite value")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("f_hz must be positive and strictly increasing")
    if not 0 < f_lo < f_hi or f_carrier <= 0:
        raise ValueError("need 0 < f_lo < f_hi and f_carrier > 0")
    if f_lo < f[0] * (1 - 1e-6) or f_hi > f[-1] * (1 + 1e-6):
        raise ValueError(f"phase noise covers {f[0]:g} to {f[-1]:g} Hz, not {f_lo:g} to {f_hi:g} Hz")

    inner = f[(f > f_lo) & (f < f_hi)]
    grid = np.concatenate([[f_lo], inner, [f_hi]])
    dbc = np.interp(np.log(grid), np.log(f), level)
    density = 10 ** (dbc[:-1] / 10)
    ratio = grid[1:] / grid[:-1]
    exponent = np.diff(dbc) / (10 * np.log10(ratio)) + 1

    # A segment falling 10 dB a decade integrates to a logarithm.
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    area = density * grid[:-1] * np.where(flat, np.log(ratio), (ratio ** safe - 1) / safe)
    return math.sqrt(2 * area.sum()) / (2 * math.pi * f_carrier)
