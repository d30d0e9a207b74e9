import math

import numpy as np
import pytest

from conftest import figures, run_module, write_raw
from meas.pins import direct_impedance, phasor, pin_load
from meas.signals import MeasureError

LO = 2.44e9
DIRECT = complex(80.0, -50.0)
IMAGE = complex(12.0, 7.0)
LO_LOAD = 100e-15


def _grid(stop, count=20000, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / np.sum(steps)


def _wave(t, value, frequency):
    return abs(value) * np.cos(2 * np.pi * frequency * t + np.angle(value))


def _rf_runs(folder, direct=DIRECT, image=IMAGE, source_ohms=100.0):
    t = _grid(20 / LO)
    for phase in (0, 90):
        current = 40e-6 * np.exp(1j * math.radians(phase + 20))
        voltage = direct * current + image * np.conj(current)
        pin_p, pin_n = _wave(t, voltage / 2, LO), -_wave(t, voltage / 2, LO)
        drive = _wave(t, current, LO) * source_ohms
        lo = 0.6 + _wave(t, 0.7, LO)
        lo_drive = 50.0 * _wave(t, 2j * np.pi * LO * LO_LOAD * 0.7, LO)
        write_raw(folder / f"rf_pins_{phase}.raw", [("Transient Analysis", {
            "time": t, "v(rfsp)": pin_p + drive, "v(rfp)": pin_p, "v(rfsn)": pin_n - drive, "v(rfn)": pin_n,
            "v(lops)": lo + lo_drive, "v(lop)": lo, "v(lons)": 1.2 - lo - 2 * lo_drive, "v(lon)": 1.2 - lo})])


def _rc_pin(capacitance, ohms=50.0, frequency=20e6, vdd=1.2):
    t = _grid(2 / frequency, count=200000)
    tau = ohms * capacitance
    source = np.where((t % (1 / frequency)) < 0.5 / frequency, vdd, 0.0)
    pin = np.zeros_like(t)
    for index in range(1, len(t)):
        step = t[index] - t[index - 1]
        pin[index] = source[index] + (pin[index - 1] - source[index]) * math.exp(-step / tau)
    return t, source, pin


def test_phasor_known_answer():
    t = _grid(10 / LO)
    value = phasor(t, 0.2 + _wave(t, 0.3 * np.exp(0.7j), LO), LO, t[-1], 10)
    assert abs(value) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(value) == pytest.approx(0.7, abs=1e-3)


def test_direct_and_image_impedance():
    currents = [1e-5 * np.exp(0.3j), 1e-5 * np.exp(0.3j + 0.5j * np.pi)]
    voltages = [DIRECT * i + IMAGE * np.conj(i) for i in currents]
    direct, image = direct_impedance(voltages, currents)
    assert direct == pytest.approx(DIRECT, rel=1e-9)
    assert image == pytest.approx(IMAGE, rel=1e-9)


def test_current_out_of_the_pin_fails():
    currents = [1e-5, 1e-5j]
    voltages = [-DIRECT * i for i in currents]
    with pytest.raises(MeasureError, match="current must flow into"):
        direct_impedance(voltages, currents)


def test_one_phase_twice_fails():
    with pytest.raises(MeasureError, match="same current"):
        direct_impedance([DIRECT * 1e-5, DIRECT * 1e-5], [1e-5, 1e-5])


@pytest.mark.parametrize("capacitance", [20e-15, 40e-15])
def test_rc_pin_load(capacitance):
    t, source, pin = _rc_pin(capacitance)
    found, charge = pin_load(t, source, pin, 50.0, 20e6, 1)
    assert found == pytest.approx(capacitance, rel=0.03)
    assert charge == pytest.approx(capacitance * 1.2, rel=0.01)


def test_swapped_pin_and_source_fail():
    t, source, pin = _rc_pin(20e-15)
    with pytest.raises(MeasureError, match="not a capacitive load"):
        pin_load(t, pin, source, 50.0, 20e6, 1)


def test_rf_command(tmp_path):
    _rf_runs(tmp_path)
    result = run_module("meas.pins", "rf", "--periods", 10, "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["zin_r_ohm"] == pytest.approx(80.0, rel=1e-3)
    assert values["zin_x_ohm"] == pytest.approx(-50.0, rel=1e-3)
    assert values["zin_mag_ohm"] == pytest.approx(abs(DIRECT), rel=1e-3)
    assert values["zin_deg"] == pytest.approx(math.degrees(np.angle(DIRECT)), abs=0.1)
    assert values["zin_image_ohm"] == pytest.approx(abs(IMAGE), rel=1e-3)
    assert values["lop_c_ff"] == pytest.approx(100, rel=1e-3)
    assert values["lon_c_ff"] == pytest.approx(200, rel=1e-3)
    assert values["lop_q_fc"] == pytest.approx(100e-15 * 1.4 * 1e15, rel=0.01)


def test_rf_command_without_the_second_phase_fails(tmp_path):
    _rf_runs(tmp_path)
    (tmp_path / "rf_pins_90.raw").unlink()
    result = run_module("meas.pins", "rf", "--periods", 10, "--dir", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_clk_command_with_a_garbled_file_fails(tmp_path):
    (tmp_path / "clk_pin_1.raw").write_text("Title: x\nNo. Variables: 2\n")
    (tmp_path / "clk_pin_0.raw").write_text("garbage\n")
    result = run_module("meas.pins", "clk", "--dir", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
