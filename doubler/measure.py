"""Waveform measurements"""

import math

import numpy as np
from scipy.optimize import minimize_scalar


# start of the regulation window under load
LOADED_START = 0.6e-6


class MeasureError(Exception):
    """A measurement that the waveform does not allow."""


def value_at(t, v, when):
    """Value of v at time when, linearly interpolated."""
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when * 1e6:.4g} us is outside the run ({t[0] * 1e6:.4g} to {t[-1] * 1e6:.4g} us)")
    return float(np.interp(when, t, v))


def span(t, v, a, b):
    """Samples of v on [a, b], with interpolated end points."""
    if not t[0] <= a < b <= t[-1]:
        raise MeasureError(
            f"window {a * 1e6:.4g} to {b * 1e6:.4g} us is not inside the run ({t[0] * 1e6:.4g} to {t[-1] * 1e6:.4g} us)")
    inside = (t > a) & (t < b)
    times = np.concatenate(([a], t[inside], [b]))
    values = np.concatenate(([value_at(t, v, a)], v[inside], [value_at(t, v, b)]))
    return times, values


def integral(t, v):
    """Trapezoid integral of v over the samples t."""
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def crossings(t, v, level, direction="both"):
    """Times where v passes through level, linearly interpolated."""
    above = v >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction == "rise":
        change = change[above[change + 1]]
    elif direction == "fall":
        change = change[~above[change + 1]]
    elif direction != "both":
        raise ValueError(f"direction must be rise, fall or both, not {direction!r}")
    t0, t1, v0, v1 = t[change], t[change + 1], v[change], v[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_edges(t, signal, supply, direction="both"):
    """Crossings of a logic signal through half of its supply."""
    return crossings(t, signal - supply / 2, 0.0, direction)


def only(times, what):
    """The single event in times, failing on none or several."""
    if len(times) != 1:
        raise MeasureError(f"expected one {what}, found {len(times)}")
    return float(times[0])


def worst(values, what):
    """Largest of the values, failing when there are none."""
    if len(values) == 0:
        raise MeasureError(f"no {what} to judge")
    return float(np.max(values))


def mean(t, v, a, b):
    """Time-weighted mean of v over [a, b]."""
    times, values = span(t, v, a, b)
    return integral(times, values) / (b - a)


def minimum(t, v, a, b):
    """Smallest value of v over [a, b]."""
    return float(span(t, v, a, b)[1].min())


def maximum(t, v, a, b):
    """Largest value of v over [a, b]."""
    return float(span(t, v, a, b)[1].max())


def peak_to_peak(t, v, a, b):
    """Largest minus smallest value of v over [a, b]."""
    values = span(t, v, a, b)[1]
    return float(values.max() - values.min())


def charge(t, current, a, b):
    """Integral of current over [a, b]."""
    times, values = span(t, current, a, b)
    return integral(times, values)


def regulation_window(t, firings, load, least=3):
    """Averaging window of a regulation run and the firings inside it."""
    # Without load the pump fires about every 2 us, so the window spans the last three
    # firings: two whole packet intervals, one packet from each half. Any burst at the
    # start is left out, and a run with fewer firings has no such window and fails.
    if mean(t, load, t[0], t[-1]) < 1e-6:
        if len(firings) < least:
            raise MeasureError(f"{len(firings)} firings without load, at least {least} needed")
        return float(firings[-least]), float(firings[-1]), least

    # Under load the window starts at LOADED_START, after the bootstrap capacitors and
    # well rails have settled. An output under load can't hold without firings, so a
    # run with too few firings is averaged over the rest of the run and fails on its
    # figures.
    inside = firings[firings >= LOADED_START]
    if len(inside) < least:
        return LOADED_START, float(t[-1]), len(inside)
    return float(inside[0]), float(inside[-1]), len(inside)


def ramp_start(t, supply, fraction=0.01):
    """Last sample where the supply is below 1% of its final value."""
    low = np.flatnonzero(supply < fraction * supply[-1])
    if len(low) == 0:
        raise MeasureError("the supply is never below 1% of its final value, so there is no ramp")
    return float(t[low[-1]])


def settle_time(t, v, start, band=0.02, tail=0.5e-6, expected=None):
    """Time from start to the last moment v is more than 2% from its final value (mean of the last 0.5 us)."""
    end = t[-1]
    if start >= end - tail:
        raise MeasureError(f"the start event at {start * 1e6:.4g} us leaves no time to settle")
    final = mean(t, v, end - tail, end)

    # A final value away from the expected one means that v never got there.
    if expected is not None and abs(final - expected[0]) > expected[1]:
        raise MeasureError(f"the final value {final:.4g} is not within {expected[1]:g} of {expected[0]:g}")
    times, values = span(t, v, start, end)
    excess = np.abs(values - final) - band * abs(final)

    # find where v last enters the band
    outside = np.flatnonzero(excess > 0)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise MeasureError("the signal never settles within 2% of its final value")
    step = times[last + 1] - times[last]
    enter = times[last] + excess[last] / (excess[last] - excess[last + 1]) * step
    if enter >= end - tail:
        raise MeasureError("the signal is still outside the 2% band at the start of the last 0.5 us")
    return float(enter - start)


def running_integral(t, v, when):
    """Integral of v from the first sample to each time in when."""
    areas = np.concatenate(([0.0], np.cumsum((v[1:] + v[:-1]) * np.diff(t) / 2)))
    index = np.clip(np.searchsorted(t, when, side="right") - 1, 0, len(t) - 2)
    values = np.interp(when, t, v)
    return areas[index] + (when - t[index]) * (v[index] + values) / 2


def trailing_average(t, v, when, width):
    """Mean of v over [x - width, x] for each time x in when."""
    if np.any(when - width < t[0]) or np.any(when > t[-1]):
        raise MeasureError(f"a {width * 1e9:g} ns average runs outside the run")
    return (running_integral(t, v, when) - running_integral(t, v, when - width)) / width


def step_error(t, v, load, target, width=100e-9, after=1e-6):
    """Largest distance of the trailing 100 ns average of v from target within 1 us of any load step."""
    middle = (load.max() + load.min()) / 2
    rises = crossings(t, load, middle, "rise")
    falls = crossings(t, load, middle, "fall")
    if len(rises) == 0 or len(falls) == 0:
        raise MeasureError(f"load steps found: {len(rises)} up and {len(falls)} down, one of each needed")

    errors = []
    for step in np.concatenate((rises, falls)):
        if step + after > t[-1]:
            raise MeasureError(f"the run ends less than {after * 1e6:g} us after the step at {step * 1e6:.4g} us")
        when = t[(t >= step) & (t <= step + after)]
        errors.append(np.max(np.abs(trailing_average(t, v, when, width) - target)))
    return worst(errors, "load step")


def plateau_spans(t, current, level, keep=True, tolerance=0.05):
    """Start and end of each interval where current stays within 5% of level (and keep holds)."""
    near = (np.abs(current - level) <= tolerance * abs(level)) & keep
    starts = np.flatnonzero(near & ~np.concatenate(([False], near[:-1])))
    ends = np.flatnonzero(near & ~np.concatenate((near[1:], [False])))
    return [(float(t[first]), float(t[last])) for first, last in zip(starts, ends)]


def periodic_mean(t, v, rises, start):
    """Mean of v over whole clock periods between the first and last rising edge after start."""
    edges = rises[rises >= start]
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} clock edges after {start * 1e6:.4g} us, a whole period needs 2")
    return mean(t, v, edges[0], edges[-1])


def period_means(t, v, edges):
    """Centre and mean of v over each clock period between successive edges."""
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} clock edges, at least 2 needed")
    centres = (edges[:-1] + edges[1:]) / 2
    return centres, np.array([mean(t, v, a, b) for a, b in zip(edges[:-1], edges[1:])])


def settled_value(times, values, least=8):
    """Final value, time constant and what is left to settle at the last point, from an exponential fit."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if len(times) < least:
        raise MeasureError(f"{len(times)} periods to fit, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the values to fit hold a NaN or infinity")
    span = times[-1] - times[0]

    # For a given time constant the fit is linear, so search the time constant alone.
    def solve(log_tau):
        basis = np.column_stack((np.ones_like(times), np.exp(-(times - times[-1]) / math.exp(log_tau))))
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return coefficients, float(np.sum((basis @ coefficients - values) ** 2))

    result = minimize_scalar(lambda log_tau: solve(log_tau)[1], bounds=(math.log(span / 50), math.log(span * 20)),
                             method="bounded", options={"xatol": 1e-4})
    tau = math.exp(result.x)
    (final, left), _ = solve(result.x)

    # A time constant at the top of the search means the fit cannot tell a slow drift from the
    # final value, so the run is too short.
    if tau > span * 10 and abs(left) > 1e-3 * abs(final):
        raise MeasureError(f"the output still drifts ({1e3 * left:.3g} mV with a time constant of "
                           f"{1e9 * tau:.4g} ns), so the run is too short to fit")
    return float(final), tau, float(left)


def settled_plateau(t, v, edges, span, skip):
    """Settled value of v over one load plateau, fitted to its period means from skip after the plateau starts."""
    start, end = span
    inside = edges[(edges >= start + skip) & (edges <= end)]
    centres, means = period_means(t, v, inside)
    return settled_value(centres, means)[0]
