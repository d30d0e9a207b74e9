import numpy as np
import pytest

from conftest import figures, run_module, write_raw

VDD = 1.2
LO_HZ = 2.44e9
PERIOD = 1 / LO_HZ
RELEASE = 100e-9
EDGES = [125e-9 + 50e-9 * k for k in range(7)]
DONE = EDGES[-1]
OFFSET = 0.303
SLOPE = 0.2e6
TAU = 8e-9
TAIL, TAIL_TAU = 0.02, 120e-9
IDD = 4.7e-3
STOP = 1.3e-6
DRIFT_WINDOW = 2.7e3 * 39e-12

# sign then magnitude bits after each edge, for an offset of 303 mV and 10 mV steps
SEQUENCE = [
    (1, 0b100000), (1, 0b010000), (1, 0b011000), (1, 0b011100),
    (1, 0b011110), (1, 0b011111), (1, 0b011110),
]


def _grid(stop=STOP):
    steps = np.random.default_rng(11).uniform(0.4, 1.6, int(stop / PERIOD * 32))
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / np.sum(steps)


def _logic(time, changes, initial):
    level = np.full_like(time, VDD * initial)
    for instant, value in changes:
        # 50 ps edge centred on the instant
        share = np.clip((time - instant) / 50e-12 + 0.5, 0, 1)
        level = level + (VDD * value - level) * share
    return level


def _bits(time, lag):
    names = ["sign"] + [f"m{k}" for k in range(5, -1, -1)]
    vectors = {}
    for index, name in enumerate(names):
        changes = []
        for instant, (sign, magnitude) in zip(EDGES, SEQUENCE):
            bit = sign if index == 0 else (magnitude >> (6 - index)) & 1
            changes.append((instant + lag.get(name, 0), bit))
        vectors[f"v({name})"] = _logic(time, changes, 0)
    return vectors


def _run(lsb=0.01, stop=STOP, save_vdd=True, drift=0.0, polarity=1, lag=None, catchup=None):
    time = _grid(stop)

    # offset drifting until the first trial, trim steps, then the reconnection tail after done
    differential = OFFSET + SLOPE * np.minimum(time - EDGES[0], 0)
    code = 0
    for instant, (sign, magnitude) in zip(EDGES, SEQUENCE):
        new = -magnitude if sign else magnitude
        differential = differential + (new - code) * lsb * (1 - np.exp(-np.maximum(time - instant, 0) / TAU))
        code = new
    differential = differential + TAIL * np.exp(-np.maximum(time - DONE, 0) / TAIL_TAU) * (time > DONE)
    # a ramp that moves the output by drift over the last R_F C_F of the run
    differential = differential + drift * np.clip((time - stop + DRIFT_WINDOW) / DRIFT_WINDOW, 0, 1)
    differential = polarity * differential
    differential = differential + 0.02 * np.sin(2 * np.pi * LO_HZ * time) + 0.005 * np.sin(4 * np.pi * LO_HZ * time + 1)

    vectors = {
        "time": time,
        "v(outp)": 0.6 + differential / 2,
        "v(outn)": 0.6 - differential / 2,
        "v(rst_n)": _logic(time, [(RELEASE, 1)], 0),
        "v(done)": _logic(time, [(DONE, 1)], 0),
        "i(vdd)": -IDD - 0.5e-3 * np.sin(2 * np.pi * LO_HZ * time),
    }
    if save_vdd:
        vectors["v(vdd)"] = np.full_like(time, VDD)
    if catchup is not None:
        vectors["v(cal)"] = _logic(time, [(DONE + catchup, 0)], 1)
    vectors.update(_bits(time, lag or {}))
    return vectors


def _window_mean(function, stop, count=40):
    grid = np.linspace(stop - count * PERIOD, stop, 200001)
    values = function(grid)
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (count * PERIOD)


def _write(folder, **options):
    write_raw(folder / "calibrate.raw", [("Transient Analysis", _run(**options))])


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("calibrate")
    _write(folder)
    return folder


def test_figures(bench):
    result = run_module("meas.calibrate", "--dir", bench)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    # the offset ramps until the first trial, so the window position shows in the mean
    before = OFFSET - SLOPE * (2e-9 + 20 * PERIOD)
    assert values["before_mv"] == pytest.approx(before * 1e3, abs=0.01)

    final = OFFSET - 0.300
    settled = final + TAIL * _window_mean(lambda t: np.exp(-(t - DONE) / TAIL_TAU), RELEASE + 500e-9)
    residual = final + TAIL * _window_mean(lambda t: np.exp(-(t - DONE) / TAIL_TAU), STOP)
    assert values["settled_mv"] == pytest.approx(settled * 1e3, abs=0.01)
    assert values["settled_sign"] == 1
    assert values["residual_mv"] == pytest.approx(residual * 1e3, abs=0.01)
    assert values["settled_mv"] - values["residual_mv"] > 1.0

    assert values["cal_ns"] == pytest.approx((DONE - RELEASE) * 1e9, abs=1e-3)
    assert values["idd_ma"] == pytest.approx(IDD * 1e3, abs=1e-3)
    assert values["code"] == -30
    assert values["tau_ns"] == pytest.approx(TAU * 1e9, rel=0.01)
    assert values["wrong_polarity_ns"] == 0
    assert "catchup_ns" not in values


def test_negative_offset_keeps_signs_apart(tmp_path):
    _write(tmp_path, polarity=-1)
    result = run_module("meas.calibrate", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    final = OFFSET - 0.300
    settled = final + TAIL * _window_mean(lambda t: np.exp(-(t - DONE) / TAIL_TAU), RELEASE + 500e-9)
    assert values["settled_mv"] == pytest.approx(settled * 1e3, abs=0.01)
    assert values["settled_sign"] == -1
    assert values["residual_mv"] < -1
    assert values["before_mv"] < -290


@pytest.mark.parametrize("moved, passes", [(0.5e-3, True), (2e-3, False)])
def test_drift_over_the_last_rc(tmp_path, moved, passes):
    _write(tmp_path, drift=moved)
    result = run_module("meas.calibrate", "--dir", tmp_path)
    if passes:
        assert result.returncode == 0, result.stderr
        assert "residual_mv" in figures(result.stdout)
    else:
        assert result.returncode != 0
        assert "not settled" in result.stderr
        assert result.stdout == ""


def test_drift_window_option(tmp_path):
    _write(tmp_path, stop=700e-9)
    result = run_module("meas.calibrate", "--dir", tmp_path)
    assert result.returncode != 0 and "over the last 105.3 ns" in result.stderr
    result = run_module("meas.calibrate", "--dir", tmp_path, "--drift-ns", 20)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("lag, expected", [({"sign": 100e-12}, 0.1), ({"m5": 100e-12}, 0.0), ({"sign": 250e-12}, 0.25)])
def test_wrong_polarity(tmp_path, lag, expected):
    _write(tmp_path, lag=lag)
    result = run_module("meas.calibrate", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["wrong_polarity_ns"] == pytest.approx(expected, abs=0.005)


def test_supply_current_of_the_wrong_sign_fails(tmp_path):
    vectors = _run()
    vectors["i(vdd)"] = -vectors["i(vdd)"]
    write_raw(tmp_path / "calibrate.raw", [("Transient Analysis", vectors)])
    result = run_module("meas.calibrate", "--dir", tmp_path)
    assert result.returncode != 0
    assert "must flow out of vdd" in result.stderr
    assert result.stdout == ""


def test_catchup(tmp_path):
    _write(tmp_path, catchup=25e-9)
    result = run_module("meas.calibrate", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["catchup_ns"] == pytest.approx(25, abs=1e-3)


def test_png(bench, tmp_path):
    pytest.importorskip("matplotlib", reason="matplotlib is not installed")
    picture = tmp_path / "calibrate.png"
    result = run_module("meas.calibrate", "--dir", bench, "--png", picture)
    assert result.returncode == 0, result.stderr
    assert picture.read_bytes()[:4] == b"\x89PNG"


def test_vdd_from_option(tmp_path):
    _write(tmp_path, save_vdd=False)
    result = run_module("meas.calibrate", "--dir", tmp_path)
    assert result.returncode != 0 and "--vdd" in result.stderr
    result = run_module("meas.calibrate", "--dir", tmp_path, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["code"] == -30
    result = run_module("meas.calibrate", "--dir", tmp_path, env={"SIGNOFF_VDD": str(VDD)})
    assert result.returncode == 0, result.stderr


def test_small_msb_step_gives_no_tau(tmp_path):
    _write(tmp_path, lsb=0.5e-3)
    result = run_module("meas.calibrate", "--dir", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "tau_ns" not in figures(result.stdout)
    assert "no tau_ns" in result.stderr


def test_short_run_fails(tmp_path):
    _write(tmp_path, stop=550e-9)
    result = run_module("meas.calibrate", "--dir", tmp_path)
    assert result.returncode != 0
    assert "500 ns are needed" in result.stderr
    assert result.stdout == ""


def test_missing_done_fails(tmp_path):
    vectors = _run()
    del vectors["v(done)"]
    write_raw(tmp_path / "calibrate.raw", [("Transient Analysis", vectors)])
    result = run_module("meas.calibrate", "--dir", tmp_path)
    assert result.returncode != 0
    assert "no vector 'v(done)'" in result.stderr


def test_done_before_release_is_not_counted(tmp_path):
    vectors = _run()
    vectors["v(rst_n)"] = _logic(vectors["time"], [(DONE + 10e-9, 1)], 0)
    write_raw(tmp_path / "calibrate.raw", [("Transient Analysis", vectors)])
    result = run_module("meas.calibrate", "--dir", tmp_path)
    assert result.returncode != 0
    assert "no rising crossing" in result.stderr


def test_truncated_raw_fails(bench, tmp_path):
    blob = (bench / "calibrate.raw").read_bytes()
    (tmp_path / "calibrate.raw").write_bytes(blob[: len(blob) - 4096])
    result = run_module("meas.calibrate", "--dir", tmp_path)
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert result.stdout == ""


def test_output_common_mode():
    from meas import raw
    from meas.calibrate import output_common_mode
    from meas.signals import MeasureError

    for shift in (0.0, -0.1):
        vectors = _run(catchup=25e-9)
        vectors["v(outp)"] = vectors["v(outp)"] + shift
        vectors["v(outn)"] = vectors["v(outn)"] + shift
        plot = raw.Plot("case", "", "tran", "real", [(name, "") for name in vectors],
                        np.array(list(vectors.values())))
        assert output_common_mode(plot, LO_HZ) == pytest.approx(0.6 + shift, abs=1e-6)

    vectors["v(cal)"] = np.full_like(vectors["time"], VDD)
    plot = raw.Plot("case", "", "tran", "real", [(name, "") for name in vectors], np.array(list(vectors.values())))
    with pytest.raises(MeasureError, match="calibration mode"):
        output_common_mode(plot, LO_HZ)
