import numpy as np

from aaric.measure import crossings


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: not every value is finite")
    return values


def _sorted_pairs(skew, values, name):
    skew = _finite("skew", skew)
    if len(values) != skew.size:
        raise ValueError(f"{name}: {len(values)} values for {skew.size} skews")
    order = np.argsort(skew, kind="stable")
    skew = skew[order]
    if np.any(np.diff(skew) == 0):
        raise ValueError("skew: repeated value")
    return skew, np.asarray(values)[order]


# CYCLE MEASUREMENTS

def edge_skews(t, ref, div, level, ref_times):
    """DIV-minus-REF skew of the rising edges nearest each of ref_times, in seconds."""
    ref_edges = crossings(t, ref, level)
    div_edges = crossings(t, div, level)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise ValueError("no rising edge of REF or DIV")
    skews = []
    for time in _finite("ref_times", ref_times):
        ref_edge = ref_edges[np.argmin(np.abs(ref_edges - time))]
        div_edge = div_edges[np.argmin(np.abs(div_edges - ref_edge))]
        if abs(ref_edge - time) > 1e-9 or abs(div_edge - ref_edge) > 1e-9:
            raise ValueError(f"no REF and DIV edge pair near {time:.4g} s")
        skews.append(div_edge - ref_edge)
    return np.array(skews)


def window_integrals(t, v, starts, length):
    """Trapezoidal integral of v over [start, start + length] for each start."""
    t = _finite("t", t)
    v = _finite("v", v)
    if t.size != v.size or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("t and v must be of equal length with t increasing")
    totals = []
    for start in _finite("starts", starts):
        stop = start + length
        if start < t[0] or stop > t[-1]:
            raise ValueError(f"window {start:.4g} to {stop:.4g} s leaves the record")
        inside = (t > start) & (t < stop)
        x = np.concatenate([[start], t[inside], [stop]])
        y = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
        totals.append(np.trapezoid(y, x))
    return np.array(totals)


def levels_at(t, v, times, threshold):
    """True where v is above threshold at each of times."""
    t = _finite("t", t)
    v = _finite("v", v)
    times = _finite("times", times)
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a sample time lies outside the record")
    return np.interp(times, t, v) > threshold


# ZERO AND FLIP POINTS

def zero_crossing(skew, charge, points=4):
    """Skew at which the net charge changes sign.

    The charge must rise with skew and change sign exactly once. A straight
    line is fitted through the points nearest the change, at most points/2 on
    each side.
    """
    skew, charge = _sorted_pairs(skew, charge, "charge")
    charge = _finite("charge", charge)
    positive = charge > 0
    changes = np.flatnonzero(positive[1:] != positive[:-1])
    if changes.size != 1:
        raise ValueError(f"net charge changes sign {changes.size} times, expected once")
    index = changes[0]
    if not positive[index + 1]:
        raise ValueError("net charge falls with skew")
    half = max(points // 2, 1)
    lo = max(index + 1 - half, 0)
    hi = min(index + 1 + half, skew.size)
    slope, intercept = np.polyfit(skew[lo:hi], charge[lo:hi], 1)
    if slope <= 0:
        raise ValueError("fitted charge slope is not positive")
    return -intercept / slope


def flip_point(skew, early):
    """Skew midway between the last early and the first late decision.

    Decisions must be early below one skew and late above it.
    """
    skew, early = _sorted_pairs(skew, early, "early")
    early = early.astype(bool)
    changes = np.flatnonzero(early[1:] != early[:-1])
    if changes.size != 1 or not early[0]:
        raise ValueError("decisions do not go from early to late exactly once")
    index = changes[0]
    return 0.5 * (skew[index] + skew[index + 1])


def decision_delay(t, ref, early, level, ref_time, limit=2e-9):
    """Time from the REF rising edge nearest ref_time to the next EARLY crossing of level."""
    ref_edges = crossings(t, ref, level)
    if ref_edges.size == 0:
        raise ValueError("no rising edge of REF")
    edge = ref_edges[np.argmin(np.abs(ref_edges - ref_time))]
    changes = np.sort(np.concatenate([crossings(t, early, level, rising=True),
                                      crossings(t, early, level, rising=False)]))
    after = changes[(changes > edge) & (changes < edge + limit)]
    if after.size == 0:
        raise ValueError(f"EARLY does not change within {limit:.3g} s of the REF edge")
    return after[0] - edge
