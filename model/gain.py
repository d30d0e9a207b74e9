import math
from dataclasses import dataclass

import numpy as np

LO_HZ = 2.44e9
SOURCE_OHM = 200.0


class ModelError(ValueError):
    pass


@dataclass
class Network:
    r_f: float          # feedback resistor at the corner
    r_on: float         # one switch fully on, at the virtual-ground level
    c_rf: float         # one rf_cap capacitor
    r_rf: float         # its series resistance
    c_node: float       # quad capacitance at one rf node, one switch on and one off
    ota_gain: float     # loaded dc gain of the ota, linear

    def check(self):
        for name, value in vars(self).items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"network parameter {name} = {value!r} is not a positive number")
        return self


@dataclass
class Waveform:
    share: float        # share of a period in which one phase conducts (above half its full conductance)
    overlap: float      # share in which both phases conduct
    gap: float          # share in which neither conducts
    lop: np.ndarray     # conductance of a lop switch over one period, POINTS samples
    lon: np.ndarray     # the same for a lon switch


POINTS = 2000


def conductance_curve(gate, conductance):
    gate = np.asarray(gate, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if gate.ndim != 1 or gate.shape != conductance.shape or len(gate) < 10:
        raise ModelError("switch conductance table is empty or ragged")
    if np.any(np.diff(gate) <= 0) or not np.all(np.isfinite(conductance)) or np.any(conductance < 0):
        raise ModelError("switch conductance table is not increasing in gate voltage or holds bad values")
    return lambda voltage: np.interp(voltage, gate, conductance)


def from_conductances(lop, lon):
    lop = np.asarray(lop, dtype=float)
    lon = np.asarray(lon, dtype=float)
    full = max(np.max(lop), np.max(lon))
    if full <= 0:
        raise ModelError("the switches never conduct")
    on_p = lop > full / 2
    on_n = lon > full / 2
    return Waveform(
        share=float(np.mean(on_p) + np.mean(on_n)) / 2,
        overlap=float(np.mean(on_p & on_n)),
        gap=float(np.mean(~on_p & ~on_n)),
        lop=lop,
        lon=lon,
    )


def waveform(time, gate_p, gate_n, curve, periods=4, frequency=LO_HZ):
    # the last few periods of the gate record, folded onto one period
    time = np.asarray(time, dtype=float)
    period = 1 / frequency
    if len(time) < 100 or time[-1] - time[0] < (periods + 1) * period:
        raise ModelError(f"lo record of {time[-1] - time[0]:.3g} s is shorter than {periods + 1} periods")
    start = time[-1] - periods * period
    grid = start + (np.arange(periods * POINTS) + 0.5) * period / POINTS
    lop = curve(np.interp(grid, time, gate_p)).reshape(periods, POINTS).mean(axis=0)
    lon = curve(np.interp(grid, time, gate_n)).reshape(periods, POINTS).mean(axis=0)
    return from_conductances(lop, lon)


def ideal_waveform(r_on):
    # square gates with no gap or overlap, for hand checks
    lop = np.where(np.arange(POINTS) < POINTS // 2, 1 / r_on, 0.0)
    return from_conductances(lop, lop[::-1].copy())


def periodic(network, waveform, drive, inject, frequency=LO_HZ):
    # One side of the quad over one lo period: the source half and rf_cap (v_c) into the rf node (v_n),
    # which the lop switch ties to one virtual ground and the lon switch to the other. Trapezoidal steps,
    # and the periodic state from the one-period map x_N = A x_0 + b.
    period = 1 / frequency
    step = period / POINTS
    series = SOURCE_OHM / 2 + network.r_rf
    total = waveform.lop + waveform.lon

    def matrix(k):
        return np.array([[-1 / (series * network.c_rf), -1 / (series * network.c_rf)],
                         [-1 / (series * network.c_node), -(1 / series + total[k]) / network.c_node]])

    def forcing(k):
        return np.array([drive[k] / (series * network.c_rf),
                         (drive[k] / series + inject[k]) / network.c_node])

    identity = np.eye(2)
    maps = []
    for k in range(POINTS):
        following = (k + 1) % POINTS
        left = identity - step / 2 * matrix(following)
        right = identity + step / 2 * matrix(k)
        maps.append((np.linalg.solve(left, right), np.linalg.solve(left, step / 2 * (forcing(k) + forcing(following)))))

    transfer = identity
    offset = np.zeros(2)
    for a, b in maps:
        transfer = a @ transfer
        offset = a @ offset + b
    state = np.linalg.solve(identity - transfer, offset)

    node = np.empty(POINTS)
    for k, (a, b) in enumerate(maps):
        node[k] = state[1]
        state = a @ state + b
    return node


def commutated_current(network, waveform, frequency=LO_HZ):
    # dc current into the virtual grounds, both sides, for a unit differential emf at the lo frequency
    phase = 2 * math.pi * np.arange(POINTS) / POINTS
    zero = np.zeros(POINTS)
    steering = waveform.lop - waveform.lon
    parts = []
    for drive in (0.5 * np.cos(phase), 0.5 * np.sin(phase)):
        node = periodic(network, waveform, drive, zero, frequency)
        parts.append(2 * np.mean(steering * node))
    return math.hypot(*parts)


def noise_gain(network, waveform, frequency=LO_HZ):
    # dc conductance between the virtual grounds through the running quad, for a unit differential
    # voltage, then 1 + 2 R_F G
    zero = np.zeros(POINTS)
    steering = waveform.lop - waveform.lon
    node = periodic(network, waveform, zero, steering / 2, frequency)
    conductance = np.mean((waveform.lop + waveform.lon) / 2 - steering * node)
    return 1 + 2 * network.r_f * conductance


def loop_factor(network, waveform):
    return 1 / (1 + noise_gain(network, waveform) / network.ota_gain)


def conversion_gain(network, waveform):
    # (4/pi) R_F / |200 + 2 R_on + j X| for square gates and no node capacitance
    network.check()
    return network.r_f * commutated_current(network, waveform) * loop_factor(network, waveform)


def conversion_gain_db(network, waveform):
    return 20 * math.log10(conversion_gain(network, waveform))


def baseline_db(r_f, r_on, c_rf, frequency=LO_HZ):
    # the budget's form, two rf_cap capacitors in series with the source
    reactance = 2 / (2 * math.pi * frequency * c_rf)
    return 20 * math.log10(4 / math.pi * r_f / abs(SOURCE_OHM + 2 * r_on - 1j * reactance))
