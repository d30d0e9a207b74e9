import numpy as np
import pytest

from conftest import run_module, write_raw

VDD = 1.2
LO_HZ = 2.44e9
PERIOD = 1 / LO_HZ
SIGN_EDGE = 50e-9
STEP = 100e-9
STOP = 270e-9
FAST_TAU = 5e-9
SLOW_TAU = 39e-9


def _grid(stop):
    steps = np.random.default_rng(5).uniform(0.4, 1.6, int(stop / PERIOD * 64))
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / np.sum(steps)


def _logic(time, instant, value):
    return VDD * value * np.clip((time - instant) / 50e-12 + 0.5, 0, 1)


def _response(time, swing, tail):
    elapsed = np.maximum(time - STEP, 0)
    return 0.002 + swing * (1 - (1 - tail) * np.exp(-elapsed / FAST_TAU) - tail * np.exp(-elapsed / SLOW_TAU))


def _average(swing, tail, instant):
    grid = np.linspace(instant - PERIOD, instant, 20001)
    values = _response(grid, swing, tail)
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / PERIOD


def _record(negative, swing, tail=0.1, stop=STOP, extra=None):
    time = _grid(stop)
    differential = _response(time, swing, tail)
    differential = differential + 0.01 * np.sin(2 * np.pi * LO_HZ * time) + 0.003 * np.sin(4 * np.pi * LO_HZ * time + 1)
    vectors = {
        "time": time,
        "v(outp)": 0.6 + differential / 2,
        "v(outn)": 0.6 - differential / 2,
        "v(vdd)": np.full_like(time, VDD),
        "v(sign)": _logic(time, SIGN_EDGE, negative),
        "v(m5)": _logic(time, STEP, 1),
    }
    for bit in ("m4", "m3", "m2", "m1", "m0"):
        vectors[f"v({bit})"] = np.zeros_like(time)
    vectors.update(extra(time) if extra else {})
    return vectors


def _write(folder, name, vectors):
    return write_raw(folder / name, [("Transient Analysis", vectors)])


def _values(output):
    result = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            result.setdefault(name.strip(), []).append(float(value))
    return result


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_known_steps(tmp_path, order):
    records = [_record(0, 0.320, tail=0.1), _record(1, -0.300, tail=-0.05)]
    for index, name in zip(order, ("step_0.raw", "step_1.raw")):
        _write(tmp_path, name, records[index])
    result = run_module("meas.step", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    values = _values(result.stdout)

    # positive step first, each against its final level, which the tail reaches only after the run
    expected_steps, expected_errors = [], []
    for swing, tail, direction in ((0.320, 0.1, 1), (-0.300, -0.05, -1)):
        before, at_strobe = (_average(swing, tail, STEP + after) for after in (0, 40e-9))
        final = 0.002 + swing
        expected_steps.append(abs(final - before) * 1e3)
        expected_errors.append((at_strobe - final) * direction * 1e3)
    assert values["msb_step_mv"] == pytest.approx(expected_steps, abs=0.02)
    assert values["trial_error_mv"] == pytest.approx(np.abs(expected_errors), abs=0.01)
    assert values["trial_error_sign"] == [-1, 1]
    assert expected_errors[0] == pytest.approx(-0.1 * 320 * np.exp(-40 / 39), rel=0.02)


def test_settled_instant_option(tmp_path):
    _write(tmp_path, "step_0.raw", _record(0, 0.320))
    _write(tmp_path, "step_1.raw", _record(1, -0.320))
    short = run_module("meas.step", "--dir", tmp_path, "--settled-ns", 80)
    assert short.returncode == 0, short.stderr
    assert _values(short.stdout)["trial_error_mv"][0] == pytest.approx(0.1 * 320 * np.exp(-40 / 39), rel=0.02)
    late = run_module("meas.step", "--dir", tmp_path, "--settled-ns", 180)
    assert late.returncode != 0
    assert "180 ns are needed" in late.stderr


def test_tail_longer_than_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(__import__(__name__), "SLOW_TAU", 120e-9)
    _write(tmp_path, "step_0.raw", _record(0, 0.280, tail=0.02))
    _write(tmp_path, "step_1.raw", _record(1, -0.280, tail=0.02))
    result = run_module("meas.step", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    expected = (0.002 + 0.280 - _average(0.280, 0.02, STEP + 40e-9)) * 1e3
    assert expected == pytest.approx(0.02 * 280 * np.exp(-40 / 120), rel=0.05)
    assert _values(result.stdout)["trial_error_mv"] == pytest.approx([expected] * 2, abs=0.02)


def test_growing_output_fails(tmp_path):
    records = [_record(0, 0.320), _record(1, -0.320)]
    for record in records:
        record["v(outp)"] = record["v(outp)"] + 1e12 * np.maximum(record["time"] - STEP - 30e-9, 0) ** 2
    _write(tmp_path, "step_0.raw", records[0])
    _write(tmp_path, "step_1.raw", records[1])
    result = run_module("meas.step", "--dir", tmp_path)
    assert result.returncode != 0
    assert "not settling" in result.stderr


def test_swapped_sign_fails(tmp_path):
    _write(tmp_path, "step_0.raw", _record(0, -0.320))
    _write(tmp_path, "step_1.raw", _record(1, 0.320))
    result = run_module("meas.step", "--dir", tmp_path)
    assert result.returncode != 0
    assert "polarity is swapped" in result.stderr
    assert result.stdout == ""


def test_one_sign_twice_fails(tmp_path):
    _write(tmp_path, "step_0.raw", _record(0, 0.320))
    _write(tmp_path, "step_1.raw", _record(0, 0.310))
    result = run_module("meas.step", "--dir", tmp_path)
    assert result.returncode != 0
    assert "one of each sign" in result.stderr


def test_late_sign_fails(tmp_path):
    late = _record(1, -0.320)
    late["v(sign)"] = _logic(late["time"], STEP - 10e-9, 1)
    _write(tmp_path, "step_0.raw", _record(0, 0.320))
    _write(tmp_path, "step_1.raw", late)
    result = run_module("meas.step", "--dir", tmp_path)
    assert result.returncode != 0
    assert "only the MSB may switch" in result.stderr


def test_truncated_record_fails(tmp_path):
    _write(tmp_path, "step_0.raw", _record(0, 0.320))
    blob = _write(tmp_path, "step_1.raw", _record(1, -0.320)).read_bytes()
    (tmp_path / "step_1.raw").write_bytes(blob[: len(blob) - 4096])
    result = run_module("meas.step", "--dir", tmp_path)
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert result.stdout == ""


def test_short_run_fails(tmp_path):
    _write(tmp_path, "step_0.raw", _record(0, 0.320, stop=250e-9))
    _write(tmp_path, "step_1.raw", _record(1, -0.320))
    result = run_module("meas.step", "--dir", tmp_path)
    assert result.returncode != 0
    assert "160 ns are needed" in result.stderr


def test_missing_record_fails(tmp_path):
    _write(tmp_path, "step_0.raw", _record(0, 0.320))
    result = run_module("meas.step", "--dir", tmp_path)
    assert result.returncode != 0
    assert "step_1.raw" in result.stderr


def test_scatter_without_tail(tmp_path):
    # a settled record whose late readings wander by less than the scatter is read at their mean
    def wander(time):
        late = np.clip((time - STEP - 100e-9) / 60e-9, 0, 1)
        return {"v(outn)": 0.6 - (_response(time, 0.320, 0.0) + 0.06e-3 * np.sin(3 * np.pi * late)) / 2}

    records = [_record(0, 0.320, tail=0.0, extra=wander), _record(1, -0.320, tail=0.0)]
    _write(tmp_path, "step_0.raw", records[0])
    _write(tmp_path, "step_1.raw", records[1])
    result = run_module("meas.step", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    error = _values(result.stdout)["trial_error_mv"][0]
    assert error == pytest.approx(320 * np.exp(-40 / 5), abs=0.05)


def test_shared_tail_through_wiggles(tmp_path, monkeypatch):
    # the same 90 ns tail in both signs, one record with wiggles of 0.04 mV on it, as the
    # extracted netlist gives at the bench's tolerance
    monkeypatch.setattr(__import__(__name__), "SLOW_TAU", 90e-9)

    def wiggle(time):
        bumps = 0.04e-3 * np.sin(2 * np.pi * (time - STEP) / 23e-9)
        return {"v(outn)": 0.6 - (_response(time, 0.280, 0.01) + bumps) / 2}

    _write(tmp_path, "step_0.raw", _record(0, 0.280, tail=0.01, extra=wiggle))
    _write(tmp_path, "step_1.raw", _record(1, -0.280, tail=0.01))
    result = run_module("meas.step", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    expected = 0.01 * 280 * np.exp(-40 / 90)
    assert _values(result.stdout)["trial_error_mv"] == pytest.approx([expected] * 2, abs=0.15)
