import math

import numpy as np


class MeasureError(RuntimeError):
    pass


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value vectors differ in shape")
    if len(t) < 2:
        raise MeasureError("fewer than two time points")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level, rising=True):
    t, v = _series(t, v)
    before, after = v[:-1] - level, v[1:] - level
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def fall_3db(frequency, magnitude):
    # first frequency 3 dB under the first point, interpolated in dB on a log frequency scale
    frequency = np.asarray(frequency, dtype=float).real
    magnitude = np.abs(np.asarray(magnitude))
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if len(below) == 0:
        raise MeasureError("response never falls 3 dB in the sweep")
    index = below[0]
    low, high = 20 * np.log10(magnitude[index - 1:index + 1] / magnitude[0])
    fraction = (-20 * math.log10(math.sqrt(2)) - low) / (high - low)
    return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** fraction)


def edge_time(t, v, level, rising=True, after=None):
    times = crossings(t, v, level, rising)
    if after is not None:
        times = times[times >= after]
    if len(times) == 0:
        direction = "rising" if rising else "falling"
        where = "" if after is None else f" after {after:.4g} s"
        raise MeasureError(f"no {direction} crossing of {level:.4g}{where}")
    return float(times[0])


def sample(t, v, instant):
    t, v = _series(t, v)
    if not (t[0] <= instant <= t[-1]):
        raise MeasureError(f"instant {instant:.4g} s outside the data ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(instant, t, v))


def integral(t, v, start, stop):
    t, v = _series(t, v)
    slack = 1e-9 * max(abs(t[-1]), abs(t[0]), stop - start)
    if start < t[0] - slack or stop > t[-1] + slack or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s outside the data ({t[0]:.4g} to {t[-1]:.4g} s)")
    start, stop = max(start, t[0]), min(stop, t[-1])
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def mean_over_periods(t, v, t_stop, period, count):
    if period <= 0 or count < 1 or int(count) != count:
        raise MeasureError(f"bad averaging window of {count} periods of {period:.4g} s")
    span = count * period
    return integral(t, v, t_stop - span, t_stop) / span


def settle_time(t, v, t0, final, tolerance):
    t, v = _series(t, v)
    if tolerance <= 0:
        raise MeasureError("settling tolerance must be positive")
    if not (t[0] <= t0 < t[-1]):
        raise MeasureError(f"settling start {t0:.4g} s outside the data")
    error = np.abs(v - final)
    after = t >= t0
    outside = np.nonzero(after & (error > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"never settles within {tolerance:.4g} of {final:.4g}")

    # the band is entered between the last point outside and the next one
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - t0)


def moving_average(t, v, period, instants):
    t, v = _series(t, v)
    instants = np.asarray(instants, dtype=float)
    if np.any(instants - period < t[0]) or np.any(instants > t[-1]):
        raise MeasureError("moving-average window outside the data")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    return (np.interp(instants, t, cumulative) - np.interp(instants - period, t, cumulative)) / period


def _exponential_fit(time, values, tau):
    basis = np.column_stack((np.ones_like(time), np.exp(-time / tau)))
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    return float(residual @ residual), coefficients


def _best_tau(time, values, low, high):
    logs = np.linspace(math.log(low), math.log(high), 61)
    costs = [_exponential_fit(time, values, math.exp(x))[0] for x in logs]
    best = int(np.argmin(costs))
    if best in (0, len(logs) - 1):
        return None
    left, right = logs[best - 1], logs[best + 1]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first = right - golden * (right - left)
        second = left + golden * (right - left)
        if _exponential_fit(time, values, math.exp(first))[0] < _exponential_fit(time, values, math.exp(second))[0]:
            right = second
        else:
            left = first
    return math.exp(0.5 * (left + right))


def step_tau(t, v, t_step, t_next, period, points=400):
    t, v = _series(t, v)
    if t_next - t_step < 4 * period:
        raise MeasureError("step window shorter than four LO periods")
    if t_step - period < t[0] or t_next > t[-1]:
        raise MeasureError("step window outside the data")

    # the trailing one-period average of an exponential that began at t_step is the same exponential
    # from t_step + period on, so the fit starts there and the LO ripple drops out
    instants = np.linspace(t_step + period, t_next, points)
    smooth = moving_average(t, v, period, instants)
    initial = float(moving_average(t, v, period, [t_step])[0])
    elapsed = instants - t_step
    span = t_next - t_step

    # fit final value and amplitude for each tau, then keep the 90% to 10% part of the step and refit
    chosen = np.ones_like(elapsed, dtype=bool)
    tau = None
    for _ in range(3):
        if np.count_nonzero(chosen) < 8:
            raise MeasureError("too few points between 90% and 10% of the step")
        tau = _best_tau(elapsed[chosen], smooth[chosen], period / 8, 20 * span)
        if tau is None:
            raise MeasureError("no exponential settling found in the step window")
        _, (final, _) = _exponential_fit(elapsed[chosen], smooth[chosen], tau)
        if abs(initial - final) <= 0:
            raise MeasureError("step of zero size")
        remaining = (smooth - final) / (initial - final)
        chosen = (remaining <= 0.9) & (remaining >= 0.1)
    return tau


def _checked(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick the worst from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite value among those to pick the worst from")
    return values


def worst_max(values):
    return float(np.max(_checked(values)))


def worst_min(values):
    return float(np.min(_checked(values)))


def worst_abs(values):
    values = _checked(values)
    return float(values[int(np.argmax(np.abs(values)))])


def worst(values, sense):
    pickers = {"max": worst_max, "min": worst_min, "abs": worst_abs}
    if sense not in pickers:
        raise MeasureError(f"unknown sense '{sense}', use max, min or abs")
    return pickers[sense](values)
