import math

import numpy as np
import pytest

from conftest import figures, run_module, write_raw
from meas.baseband import bandwidth, largest_swing, output_impedance, static_hd3
from meas.signals import MeasureError

R_T = 5400.0
CUBIC = 2e7
POLE = 1.5e6


def _transfer(sign=-1.0, cubic=CUBIC):
    current = np.linspace(-300e-6, 300e-6, 301)
    return current, sign * R_T * (current - cubic * current ** 3) + 0.003


def _cubic_swing(cubic=CUBIC, limit_dbc=-45.0):
    # y = x - c x^3 at amplitude a: fundamental a - 3 c a^3 / 4, third c a^3 / 4
    ratio = 10 ** (limit_dbc / 20)
    a_squared = 4 * ratio / (cubic * (1 + 3 * ratio))
    amplitude = math.sqrt(a_squared)
    return 2 * R_T * (amplitude - 0.75 * cubic * amplitude ** 3)


def _pole(frequency, pole=POLE):
    return -R_T / (1 + 1j * frequency / pole)


def test_static_hd3_of_a_cubic():
    current, output = _transfer()
    hd3, fundamental = static_hd3(current, output, 100e-6)
    third = CUBIC * 1e-12 / 4
    assert hd3 == pytest.approx(20 * math.log10(third / (1e-4 - 3 * third)), abs=0.1)
    assert fundamental == pytest.approx(R_T * (1e-4 - 3 * third), rel=1e-3)


@pytest.mark.parametrize("cubic", [CUBIC, 2 * CUBIC])
def test_largest_swing_known_answer(cubic):
    current, output = _transfer(cubic=cubic)
    swing, transimpedance = largest_swing(current, output)
    assert swing == pytest.approx(_cubic_swing(cubic), rel=0.01)
    assert transimpedance == pytest.approx(R_T, rel=1e-3)


def test_swapped_output_fails():
    current, output = _transfer(sign=1.0)
    with pytest.raises(MeasureError, match="polarity"):
        largest_swing(current, output)


def test_too_narrow_a_sweep_fails():
    current, output = _transfer()
    inside = np.abs(current) <= 20e-6
    with pytest.raises(MeasureError, match="widen"):
        largest_swing(current[inside], output[inside])


@pytest.mark.parametrize("pole", [POLE, 2 * POLE])
def test_bandwidth_known_answer(pole):
    frequency = np.logspace(4, 8.3, 173)
    low, corner = bandwidth(frequency, _pole(frequency, pole))
    assert low == pytest.approx(R_T, rel=1e-4)
    assert corner == pytest.approx(pole, rel=0.01)


def test_bandwidth_needs_a_flat_start():
    frequency = np.logspace(6, 8, 81)
    with pytest.raises(MeasureError, match="not flat"):
        bandwidth(frequency, _pole(frequency))


def test_output_impedance_point():
    assert output_impedance([1e6], [2.8 + 0.4j], 1e6) == pytest.approx(abs(2.8 + 0.4j))
    with pytest.raises(MeasureError, match="no point"):
        output_impedance([2e6], [2.8], 1e6)


def _write(folder):
    current, output = _transfer()
    write_raw(folder / "baseband_dc.raw", [("DC transfer characteristic", {
        "i(i-sweep)": current, "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2})])
    frequency = np.logspace(4, 8.3, 173)
    response = _pole(frequency)
    write_raw(folder / "baseband_zt.raw", [("AC Analysis", {
        "frequency": frequency.astype(complex), "v(outp)": response / 2, "v(outn)": -response / 2})])
    write_raw(folder / "baseband_zout.raw", [("AC Analysis", {
        "frequency": np.array([1e6 + 0j]), "v(outp)": np.array([1.4 + 0.2j]), "v(outn)": np.array([-1.4 - 0.2j])})])


def test_baseband_command(tmp_path):
    _write(tmp_path)
    result = run_module("meas.baseband", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["zt_kohm"] == pytest.approx(5.4, rel=1e-3)
    assert values["bw_mhz"] == pytest.approx(1.5, rel=0.01)
    assert values["zout_ohm"] == pytest.approx(abs(2.8 + 0.4j), rel=1e-4)
    assert values["swing_mvpp"] == pytest.approx(_cubic_swing() * 1e3, rel=0.01)


def test_baseband_command_without_the_ac_file_fails(tmp_path):
    _write(tmp_path)
    (tmp_path / "baseband_zt.raw").unlink()
    result = run_module("meas.baseband", "--dir", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
