import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, figures, run_module, run_ngspice
from meas import raw
from meas.loop import dc_gain_db, phase_margin, step_overshoot, tian_loop_gain, unity_crossings
from meas.signals import MeasureError

# values of tests/cases/tian_loop.cir
A0, FP1, FP2, ROUT, RIN = 1000.0, 1e4, 20e6, 1e3, 3e3
DC_GAIN = A0 * RIN / (RIN + ROUT)


def _two_pole(frequency, dc_gain=DC_GAIN):
    return dc_gain / ((1 + 1j * frequency / FP1) * (1 + 1j * frequency / FP2))


def _analytic_margin(dc_gain=DC_GAIN):
    low, high = math.log(FP1), math.log(1e12)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if abs(_two_pole(math.exp(middle), dc_gain)) > 1:
            low = middle
        else:
            high = middle
    crossing = math.exp(low)
    return 180 - math.degrees(math.atan(crossing / FP1) + math.atan(crossing / FP2)), crossing


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(2, 9, 281)
    margin, _ = _analytic_margin()
    assert phase_margin(frequency, _two_pole(frequency)) == pytest.approx(margin, abs=0.1)


def test_lower_margin_with_more_gain():
    frequency = np.logspace(2, 10, 321)
    margin, _ = _analytic_margin(20 * DC_GAIN)
    assert margin < 40
    assert phase_margin(frequency, _two_pole(frequency, 20 * DC_GAIN)) == pytest.approx(margin, abs=0.1)


def _two_crossings(first_worse):
    frequency = np.logspace(5, 8, 31)
    magnitude = np.full(31, 2.0)
    magnitude[10:20] = 0.5
    phase = np.full(31, -100.0)
    phase[8:12] = -150.0 if first_worse else -120.0
    phase[18:22] = -120.0 if first_worse else -150.0
    return frequency, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_worse", [True, False])
def test_worst_of_several_crossings(first_worse):
    frequency, loop_gain = _two_crossings(first_worse)
    assert len(unity_crossings(frequency, loop_gain)) == 2
    assert phase_margin(frequency, loop_gain) == pytest.approx(30.0)


def test_no_crossing_fails():
    frequency = np.logspace(2, 4, 21)
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(frequency, _two_pole(frequency))


def test_positive_feedback_sign_fails():
    frequency = np.logspace(2, 9, 281)
    with pytest.raises(MeasureError, match="negative-feedback"):
        phase_margin(frequency, -_two_pole(frequency))


def test_tian_on_loaded_loop(tmp_path):
    run_ngspice("tian_loop.cir", tmp_path)
    voltage_run = raw.load(tmp_path / "tian_v.raw")
    current_run = raw.load(tmp_path / "tian_i.raw")
    frequency = voltage_run.scale
    loop_gain = tian_loop_gain(voltage_run.vector("fwd"), voltage_run.vector("ret"), current_run.vector("i(vprobe)"))
    assert np.allclose(loop_gain, _two_pole(frequency), rtol=1e-6)

    # the voltage run alone sees the output resistance as extra gain
    voltage_only = -voltage_run.vector("ret") / voltage_run.vector("fwd")
    assert abs(voltage_only[0]) > 1.2 * DC_GAIN

    margin, crossing = _analytic_margin()
    result = run_module("meas.loop", "tian", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pm_tian_deg"] == pytest.approx(margin, abs=0.1)
    assert values["fu_tian_mhz"] == pytest.approx(crossing / 1e6, rel=1e-3)


def test_loop_command_with_swapped_runs(tmp_path):
    run_ngspice("tian_loop.cir", tmp_path)
    (tmp_path / "tian_v.raw").rename(tmp_path / "swap.raw")
    (tmp_path / "tian_i.raw").rename(tmp_path / "tian_v.raw")
    shutil.move(tmp_path / "swap.raw", tmp_path / "tian_i.raw")
    result = run_module("meas.loop", "tian", "--dir", tmp_path)
    assert result.returncode != 0
    assert "pm_tian_deg" not in result.stdout


def _two_loops(tmp_path):
    run_ngspice("tian_loop.cir", tmp_path)
    for suffix in ("v", "i"):
        (tmp_path / f"tian_{suffix}.raw").rename(tmp_path / f"low_{suffix}.raw")
    deck = (tmp_path / "tian_loop.cir").read_text().replace(".param a0=1000", ".param a0=20000")
    (tmp_path / "high_gain.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "high_gain.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    for suffix in ("v", "i"):
        (tmp_path / f"tian_{suffix}.raw").rename(tmp_path / f"high_{suffix}.raw")
    return _analytic_margin()[0], _analytic_margin(20 * DC_GAIN)[0]


@pytest.mark.parametrize("order", ["low,high", "high,low"])
def test_worst_of_two_loops(tmp_path, order):
    low_gain_margin, high_gain_margin = _two_loops(tmp_path)
    assert high_gain_margin < low_gain_margin - 20
    (tmp_path / "high_v.raw").rename(tmp_path / "loop_high_v.raw")
    (tmp_path / "high_i.raw").rename(tmp_path / "loop_high_i.raw")
    result = run_module("meas.loop", "low", "loop_high:high", "--worst", f"both={order}", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pm_both_deg"] == pytest.approx(high_gain_margin, abs=0.1)
    assert values["pm_low_deg"] == pytest.approx(low_gain_margin, abs=0.1)


def test_worst_of_unknown_loop_fails(tmp_path):
    _two_loops(tmp_path)
    result = run_module("meas.loop", "low", "--worst", "both=low,high", "--dir", tmp_path)
    assert result.returncode != 0
    assert "pm_both_deg" not in result.stdout


def test_dc_gain_at_lowest_frequency():
    frequency = np.logspace(2, 9, 281)
    expected = 20 * math.log10(DC_GAIN)
    assert dc_gain_db(frequency, _two_pole(frequency)) == pytest.approx(expected, abs=0.01)
    assert dc_gain_db(frequency, _two_pole(frequency, 2 * DC_GAIN)) == pytest.approx(expected + 6.02, abs=0.01)


def test_dc_gain_of_broken_record_fails():
    frequency = np.logspace(2, 9, 281)
    loop_gain = _two_pole(frequency)
    loop_gain[0] = np.nan
    with pytest.raises(MeasureError):
        dc_gain_db(frequency, loop_gain)


def test_loop_command_prints_dc_gain(tmp_path):
    run_ngspice("tian_loop.cir", tmp_path)
    result = run_module("meas.loop", "tian", "--dc", "tian", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(DC_GAIN), abs=0.05)
    assert "pm_tian_deg" in values


def test_dc_gain_of_unknown_loop_fails(tmp_path):
    run_ngspice("tian_loop.cir", tmp_path)
    result = run_module("meas.loop", "tian", "--dc", "rx", "--dir", tmp_path)
    assert result.returncode != 0
    assert "dc_gain_db" not in result.stdout


def test_dc_gain_from_garbled_run_fails(tmp_path):
    run_ngspice("tian_loop.cir", tmp_path)
    blob = (tmp_path / "tian_v.raw").read_bytes()
    (tmp_path / "tian_v.raw").write_bytes(blob[: len(blob) // 2])
    result = run_module("meas.loop", "tian", "--dc", "tian", "--dir", tmp_path)
    assert result.returncode != 0
    assert "dc_gain_db" not in result.stdout


def _analytic_overshoot(zeta):
    if zeta >= 1:
        return 0.0
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


def _step_case(tmp_path, zeta, stop="80n"):
    deck = (CASES / "cm_step.cir").read_text()
    deck = deck.replace(".param zeta=0.4", f".param zeta={zeta}").replace("5p 80n", f"5p {stop}")
    (tmp_path / "case.cir").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "case.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    return raw.load(tmp_path / "cm_step.raw", "tran")


@pytest.mark.parametrize("zeta", [0.3, 0.4, 0.7, 1.2])
def test_overshoot_of_second_order_loop(tmp_path, zeta):
    run = _step_case(tmp_path, zeta)
    overshoot = step_overshoot(run.scale, run.vector("v(cm)"), 5e-9, 10e-9)
    assert overshoot == pytest.approx(_analytic_overshoot(zeta), abs=0.05)


def test_overshoot_command_prints_worst(tmp_path):
    for name, zeta in (("low", 0.3), ("high", 0.7)):
        (tmp_path / name).mkdir()
        _step_case(tmp_path / name, zeta)
    (tmp_path / "low" / "cm_step.raw").rename(tmp_path / "step_low.raw")
    (tmp_path / "high" / "cm_step.raw").rename(tmp_path / "step_high.raw")
    result = run_module("meas.loop", "--step", "step_high:high", "--step", "step_low:low", "--step-worst", "cm",
                        "--step-vector", "v(cm)", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["low_overshoot_pct"] == pytest.approx(_analytic_overshoot(0.3), abs=0.05)
    assert values["high_overshoot_pct"] == pytest.approx(_analytic_overshoot(0.7), abs=0.05)
    assert values["cm_overshoot_pct"] == values["low_overshoot_pct"]


def test_unsettled_step_fails(tmp_path):
    run = _step_case(tmp_path, 0.1, stop="40n")
    with pytest.raises(MeasureError, match="not settled"):
        step_overshoot(run.scale, run.vector("v(cm)"), 5e-9, 10e-9)


def test_step_without_response_fails():
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(MeasureError, match="where it was"):
        step_overshoot(time, np.full_like(time, 0.6), 5e-9, 10e-9)


def test_missing_step_run_fails(tmp_path):
    result = run_module("meas.loop", "--step", "ota_cm_0:rx", "--dir", tmp_path)
    assert result.returncode != 0
    assert "rx_overshoot_pct" not in result.stdout


def test_unsettled_step_prints_no_overshoot(tmp_path):
    for name, zeta, stop in (("calm", 0.7, "80n"), ("ringing", 0.1, "40n")):
        (tmp_path / name).mkdir()
        _step_case(tmp_path / name, zeta, stop)
        (tmp_path / name / "cm_step.raw").rename(tmp_path / f"step_{name}.raw")
    result = run_module("meas.loop", "--step", "step_calm:calm", "--step", "step_ringing:ringing",
                        "--step-worst", "cm", "--step-vector", "v(cm)", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["calm_overshoot_pct"] == pytest.approx(_analytic_overshoot(0.7), abs=0.05)
    assert "ringing_overshoot_pct" not in values
    assert "cm_overshoot_pct" not in values
    assert "not settled" in result.stderr
