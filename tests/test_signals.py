import math

import numpy as np
import pytest

from meas.signals import (MeasureError, edge_time, fall_3db, mean_over_periods, settle_time, step_tau, worst,
                          worst_abs, worst_max, worst_min)

PERIOD = 1 / 2.44e9


def _uneven_grid(stop, count, seed=7):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / np.sum(steps)


def test_edge_time_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert edge_time(time, value, 0.25) == pytest.approx(1.25)
    assert edge_time(time, value, 0.25, rising=False) == pytest.approx(3.75)
    with pytest.raises(MeasureError, match="no rising crossing"):
        edge_time(time, value, 0.25, after=2.0)


def test_edge_time_takes_first_after():
    time = np.linspace(0, 10, 1001)
    value = (np.sin(2 * np.pi * time) > 0).astype(float)
    first = edge_time(time, value, 0.5)
    later = edge_time(time, value, 0.5, after=3.2)
    assert first == pytest.approx(0.005, abs=0.006)
    assert later == pytest.approx(4.005, abs=0.006)


def test_mean_over_periods_is_exact_for_dc():
    time = _uneven_grid(200 * PERIOD, 6000)
    value = 0.123 + 0.4 * np.sin(2 * np.pi * time / PERIOD + 0.7) + 0.1 * np.sin(4 * np.pi * time / PERIOD)
    stop = 173.37 * PERIOD
    assert mean_over_periods(time, value, stop, PERIOD, 40) == pytest.approx(0.123, abs=2e-4)


def test_mean_over_periods_window_position():
    time = _uneven_grid(100e-9, 3000)
    value = 1e6 * time
    # a ramp averages to its value at the window middle
    assert mean_over_periods(time, value, 60e-9, PERIOD, 40) == pytest.approx(1e6 * (60e-9 - 20 * PERIOD), rel=1e-9)
    with pytest.raises(MeasureError, match="outside the data"):
        mean_over_periods(time, value, 10e-9, PERIOD, 40)
    with pytest.raises(MeasureError, match="outside the data"):
        mean_over_periods(time, value, 101e-9, PERIOD, 40)


def test_settle_time():
    time = np.linspace(0, 100e-9, 20001)
    tau = 10e-9
    value = 1 - np.exp(-np.maximum(time - 5e-9, 0) / tau)
    expected = 5e-9 + tau * math.log(1 / 0.01) - 2e-9
    assert settle_time(time, value, 2e-9, 1.0, 0.01) == pytest.approx(expected, rel=1e-4)
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(time, value, 2e-9, 1.0, 1e-6)


def test_step_tau_with_ripple():
    time = _uneven_grid(200e-9, 40000)
    tau = 8e-9
    start, stop = 50e-9, 75e-9
    elapsed = np.maximum(time - start, 0)
    value = 0.3 - 0.32 * (1 - np.exp(-elapsed / tau)) + 0.02 * np.sin(2 * np.pi * time / PERIOD)
    assert step_tau(time, value, start, stop, PERIOD) == pytest.approx(tau, rel=0.01)


def test_step_tau_slow_onset():
    time = _uneven_grid(400e-9, 40000)
    tau = 20e-9
    start = 100e-9
    elapsed = np.maximum(time - start, 0)
    # second pole at a tenth of tau delays the onset
    value = 1 - (tau * np.exp(-elapsed / tau) - 0.1 * tau * np.exp(-elapsed / (0.1 * tau))) / (0.9 * tau)
    assert step_tau(time, value, start, 200e-9, PERIOD) == pytest.approx(tau, rel=0.03)


def test_step_tau_without_decay_fails():
    time = np.linspace(0, 100e-9, 5001)
    with pytest.raises(MeasureError):
        step_tau(time, 1e6 * time, 20e-9, 60e-9, PERIOD)


@pytest.mark.parametrize("values", [[3.0, -7.0, 5.0], [5.0, -7.0, 3.0], [-7.0, 5.0, 3.0]])
def test_worst_abs_keeps_sign(values):
    assert worst_abs(values) == -7.0
    assert worst(values, "abs") == -7.0


@pytest.mark.parametrize("values", [[1.0, 4.0, 2.0], [4.0, 2.0, 1.0], [2.0, 1.0, 4.0]])
def test_worst_max_and_min(values):
    assert worst_max(values) == 4.0
    assert worst_min(values) == 1.0
    assert worst(values, "max") == 4.0
    assert worst(values, "min") == 1.0


def test_worst_rejects_bad_input():
    with pytest.raises(MeasureError):
        worst_max([])
    with pytest.raises(MeasureError):
        worst_min([1.0, float("nan")])
    with pytest.raises(MeasureError):
        worst([1.0], "largest")


@pytest.mark.parametrize("pole", [1e5, 2e5])
def test_fall_3db_of_a_single_pole(pole):
    frequency = np.logspace(3, 8, 101)
    response = 7.0 / (1 + 1j * frequency / pole)
    assert fall_3db(frequency, response) == pytest.approx(pole, rel=0.01)


def test_fall_3db_without_a_fall_fails():
    frequency = np.logspace(3, 8, 11)
    with pytest.raises(MeasureError, match="never falls"):
        fall_3db(frequency, np.ones(11))
