import numpy as np
import pytest

from conftest import figures, run_module, write_raw
from meas import raw
from meas.signals import MeasureError
from meas.timing import input_levels, timing

VDD = 1.2
EDGE = 20e-12
STOP = 212e-9
CLOCK_EDGES = [1e-9 + 50e-9 * k for k in range(5)]
STROBE_DELAY = 0.1e-9
INPUTS = [-1e-3, 10e-6, -10e-6, 1e-3, -1e-3]
LEVELS = {"10uv": 10e-6, "1mv": 1e-3}


def _logic(time, start_high, crossings):
    # crossings are the mid-supply instants, alternating from the start level
    value = np.full_like(time, VDD if start_high else 0.0)
    level = start_high
    for instant in crossings:
        ramp = np.clip((time - instant) / EDGE + 0.5, 0, 1)
        value = np.where(time >= instant - EDGE / 2, VDD * (1 - ramp) if level else VDD * ramp, value)
        level = not level
    return value


def _clock(time, delays):
    crossings = []
    for edge, delay in zip(CLOCK_EDGES, delays):
        crossings += [edge + delay, edge + delay + 25e-9]
    return _logic(time, False, crossings)


def _bench(folder, latch=(0.3e-9, 1.3e-9, 1.1e-9, 0.5e-9, 0.4e-9), delayed=(4.8e-9, 5e-9, 5e-9, 5e-9, 5.2e-9),
           inputs=INPUTS, drop=None):
    time = np.arange(0, STOP, 2e-12)
    strobe_edges = [edge + STROBE_DELAY for edge in CLOCK_EDGES]
    decisions = [edge + delay for edge, delay in zip(strobe_edges, latch) if delay is not None]
    differential = np.full_like(time, inputs[0])
    for index, value in enumerate(inputs[1:]):
        differential = np.where(time >= 40e-9 + 50e-9 * index, value, differential)
    vectors = {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(tclk)": _clock(time, [0.0] * 5),
        "v(tstrobe)": _clock(time, [STROBE_DELAY] * 5),
        "v(tclk_dly)": _clock(time, delayed),
        "v(tcmp)": _logic(time, True, decisions),
        "v(tinp)": 0.6 + differential / 2,
        "v(tinn)": 0.6 - differential / 2,
    }
    if drop:
        del vectors[drop]
    write_raw(folder / "timing.raw", [("Transient Analysis", vectors)])
    return raw.load(folder / "timing.raw")


def test_known_delays(tmp_path):
    result = dict(timing(_bench(tmp_path), LEVELS))
    assert result["strobe_ns"] == pytest.approx(0.1, abs=2e-3)
    assert result["clk_dly_ns"] == pytest.approx(5.2, abs=2e-3)
    assert result["clk_dly_min_ns"] == pytest.approx(4.8, abs=2e-3)
    assert result["latch_10uv_ns"] == pytest.approx(1.3, abs=2e-3)
    assert result["latch_1mv_ns"] == pytest.approx(0.5, abs=2e-3)
    assert result["cmp_lead_ns"] == pytest.approx(4.8 - 0.1 - 1.3, abs=5e-3)


def test_worst_decision_in_either_order(tmp_path):
    result = dict(timing(_bench(tmp_path, latch=(0.3e-9, 1.1e-9, 1.3e-9, 0.4e-9, 0.5e-9)), LEVELS))
    assert result["latch_10uv_ns"] == pytest.approx(1.3, abs=2e-3)
    assert result["latch_1mv_ns"] == pytest.approx(0.5, abs=2e-3)
    result = dict(timing(_bench(tmp_path, delayed=(5.2e-9, 5e-9, 5e-9, 5e-9, 4.8e-9)), LEVELS))
    assert result["clk_dly_ns"] == pytest.approx(5.2, abs=2e-3)
    assert result["clk_dly_min_ns"] == pytest.approx(4.8, abs=2e-3)


def test_missing_decision_fails(tmp_path):
    with pytest.raises(MeasureError, match="no decision"):
        timing(_bench(tmp_path, latch=(0.3e-9, None, 1.1e-9, 0.5e-9, 0.4e-9)), LEVELS)


def test_decision_of_the_wrong_sign_fails(tmp_path):
    swapped = [-value for value in INPUTS]
    with pytest.raises(MeasureError, match="already holds"):
        timing(_bench(tmp_path, inputs=swapped), LEVELS)


def test_input_of_no_given_level_fails(tmp_path):
    with pytest.raises(MeasureError, match="matches no input level"):
        timing(_bench(tmp_path), {"20uv": 20e-6, "1mv": 1e-3})
    with pytest.raises(MeasureError, match="no positive decision"):
        timing(_bench(tmp_path, inputs=[-1e-3, 10e-6, -10e-6, 10e-6, -1e-3],
                      latch=(0.3e-9, 1.3e-9, 1.1e-9, 1.2e-9, 0.4e-9)), LEVELS)


def test_delayed_clock_that_never_rises_fails(tmp_path):
    with pytest.raises(MeasureError, match="delayed clock"):
        timing(_bench(tmp_path, delayed=(4.8e-9, 5e-9, 5e-9, 5e-9, 12e-9)), LEVELS)


def test_bad_input_levels_fail():
    for texts in ([], ["10uv"], ["10uv=small"], ["10uv=-1e-5"], ["10uv=1e-5", "10uv=2e-5"]):
        with pytest.raises(MeasureError):
            input_levels(texts)


def test_command_prints_figures_and_fails_on_bad_files(tmp_path):
    _bench(tmp_path)
    result = run_module("meas.timing", "--dir", tmp_path, "--input", "10uv=1e-5", "--input", "1mv=1e-3")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["latch_10uv_ns"] == pytest.approx(1.3, abs=2e-3)

    _bench(tmp_path, drop="v(tcmp)")
    result = run_module("meas.timing", "--dir", tmp_path, "--input", "10uv=1e-5", "--input", "1mv=1e-3")
    assert result.returncode != 0 and result.stdout == ""

    blob = (tmp_path / "timing.raw").read_bytes()
    (tmp_path / "timing.raw").write_bytes(blob[: len(blob) // 2])
    result = run_module("meas.timing", "--dir", tmp_path, "--input", "10uv=1e-5", "--input", "1mv=1e-3")
    assert result.returncode != 0 and result.stdout == ""
