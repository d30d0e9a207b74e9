import json
import math

import numpy as np
import pytest

from conftest import CASES, binary_dac, figures, run_module, still
from model import gain, search, spice
from model.gain import LO_HZ

LSB = 10.0


def network(r_f=2700.0, r_on=30.0, c_rf=3e-12, c_node=1e-20, ota_gain=1e12):
    return gain.Network(r_f=r_f, r_on=r_on, c_rf=c_rf, r_rf=1e-3, c_node=c_node, ota_gain=ota_gain)


# gain part

def test_gain_of_a_square_lo_is_the_budget_form():
    # by hand: X = 2 / (2 pi 2.44 GHz 3 pF) = 43.48 ohm, |260 - j43.48| = 263.61 ohm,
    # (4/pi) 2700 / 263.61 = 13.041, 22.31 dB
    value = gain.conversion_gain_db(network(), gain.ideal_waveform(30.0))
    assert value == pytest.approx(22.31, abs=0.01)
    assert gain.baseline_db(2700.0, 30.0, 3e-12) == pytest.approx(22.31, abs=0.01)


def test_netlist_resistor_at_fast_cold_reads_high():
    # the review's case: 2700 ohm with 23.5 ohm switches and 39.5 ohm of rf_cap gives 22.77 dB
    c_rf = 2 / (2 * math.pi * LO_HZ * 39.5)
    assert gain.baseline_db(2700.0, 23.5, c_rf) == pytest.approx(22.77, abs=0.01)
    assert gain.baseline_db(2410.0, 23.5, c_rf) < 21.9


def test_finite_loop_gain_lowers_the_gain():
    wave = gain.ideal_waveform(30.0)
    ideal = gain.conversion_gain_db(network(), wave)
    finite = gain.conversion_gain_db(network(ota_gain=1000.0), wave)
    expected = -20 * math.log10(1 + gain.noise_gain(network(), wave) / 1000.0)
    assert finite - ideal == pytest.approx(expected, abs=1e-6)


def test_noise_gain_of_a_resistive_source():
    # with rf_cap far larger, 1 + 2 R_F / (200 + 2 R_on) = 21.77
    value = gain.noise_gain(network(c_rf=3e-9), gain.ideal_waveform(30.0))
    assert value == pytest.approx(1 + 2 * 2700 / 260, rel=1e-4)


def test_overlap_shorts_the_virtual_grounds():
    square = gain.ideal_waveform(30.0)
    both = gain.from_conductances(square.lop + 0.1 * square.lon, square.lon + 0.1 * square.lop)
    assert both.overlap == 0 and both.gap == 0
    assert gain.noise_gain(network(), both) > gain.noise_gain(network(), square)
    assert gain.conversion_gain_db(network(), both) < gain.conversion_gain_db(network(), square)


def test_gaps_in_the_lo_cut_the_gain():
    time = np.arange(0, 6 / LO_HZ, 1e-13)
    phase = np.sin(2 * math.pi * LO_HZ * time)
    gate = np.linspace(0, 1.5, 151)
    curve = gain.conductance_curve(gate, np.clip(gate - 0.7, 0, None) * 0.06)
    square = gain.waveform(time, 1.2 * (phase > 0), 1.2 * (phase <= 0), curve)
    soft = gain.waveform(time, 0.6 * (1 + np.tanh(3 * phase)), 0.6 * (1 - np.tanh(3 * phase)), curve)
    assert square.gap < 0.01 and square.overlap == 0 and square.share == pytest.approx(0.5, abs=0.01)
    assert soft.gap > 0.05
    real = network(c_node=50e-15)
    assert gain.conversion_gain_db(real, soft) < gain.conversion_gain_db(real, square)


def test_short_lo_record_fails():
    time = np.arange(0, 2 / LO_HZ, 1e-13)
    curve = gain.conductance_curve(np.linspace(0, 1.5, 151), np.linspace(0, 1.5, 151))
    with pytest.raises(gain.ModelError):
        gain.waveform(time, time * 0, time * 0, curve)


# search part

@pytest.mark.parametrize("offset, code, residual", [
    (123.0, -12, -2.0),
    (-37.0, 3, -2.0),
    (0.0, 0, 5.0),
    (634.0, -63, -1.0),
])
def test_search_with_no_offsets_ends_at_the_expected_code(offset, code, residual):
    result = search.run(search.Draw(offset_mv=offset, trip_mv=0.0, shift_mv=0.0), binary_dac(), still())
    assert result.code == code
    assert result.residual_mv == pytest.approx(residual, abs=1e-9)


def test_search_takes_the_sign_first_and_keeps_bits_that_hold_it():
    # a positive offset: the sign decision at code 0 reads 1, and every kept trial still reads 1
    result = search.run(search.Draw(offset_mv=45.0, trip_mv=0.0, shift_mv=0.0), binary_dac(), still())
    assert result.sign == 1
    assert result.levels[0] == 45.0
    assert [level > 0 for level in result.levels[1:]] == [False, False, False, True, False, False]


def test_comparator_offset_beyond_the_lsb_prints_a_miss(capsys):
    population = [search.Draw(offset_mv=10.0, trip_mv=40.0, shift_mv=0.0, seed=77),
                  search.Draw(offset_mv=10.0, trip_mv=0.5, shift_mv=0.0, seed=78)]
    percent, misses, _ = search.yield_run(population, binary_dac(), still())
    assert percent == 50.0
    search.print_misses(misses)
    out = capsys.readouterr().out
    assert "model miss: seed 77," in out and "seed 78" not in out
    assert "code +3, residual 45.000 mV" in out


def test_half_strength_bit_breaks_the_search():
    # bit 3 at half weight: code 15 reaches 11 LSB, so an offset of 15.5 LSB ends 4 LSB out
    dac = binary_dac()
    dac.bits = {sign: [step / 2 if k == 3 else step for k, step in enumerate(steps)]
                for sign, steps in dac.bits.items()}
    result = search.run(search.Draw(offset_mv=155.0, trip_mv=0.0, shift_mv=0.0), dac, still())
    assert result.code == -15
    assert result.residual_mv == pytest.approx(40.0)


def test_tracking_tail_lags_the_trial():
    tail = search.Settling(tau_ns=5.0, tail=0.05, tail_ns=90.0)
    clean = search.run(search.Draw(offset_mv=100.0, trip_mv=0.0, shift_mv=0.0), binary_dac(), still())
    lagged = search.run(search.Draw(offset_mv=100.0, trip_mv=0.0, shift_mv=0.0), binary_dac(), tail)
    # the MSB trial steps down 320 mV, so the lag holds the output up by about 5 % of it at the strobe
    assert lagged.levels[1] - clean.levels[1] == pytest.approx(320 * 0.05 * math.exp(-40 / 90), rel=0.01)


def test_draws_repeat_with_their_seeds():
    first = search.draws(search.Spread(0, 57), search.Spread(0, 2.5), search.Spread(0, 0.01), 0.2, count=5)
    second = search.draws(search.Spread(0, 57), search.Spread(0, 2.5), search.Spread(0, 0.01), 0.2, count=5)
    assert [draw.offset_mv for draw in first] == [draw.offset_mv for draw in second]
    assert len({draw.seed for draw in first}) == 5


# missing or garbled parameters

def test_garbled_dac_fails():
    dac = binary_dac()
    dac.bits[1][3] = float("nan")
    with pytest.raises(search.SearchError):
        dac.check()
    with pytest.raises(search.SearchError):
        search.Dac(zero={0: 0.0}, bits={0: [1.0] * 6}, half={0: 0.5}).check()


def test_garbled_network_fails():
    with pytest.raises(gain.ModelError):
        gain.conversion_gain(network(r_on=-3.0), gain.ideal_waveform(30.0))
    with pytest.raises(gain.ModelError):
        gain.conductance_curve([0.0, 1.0], [0.0, 1.0])


def test_missing_figure_in_a_log_fails():
    values = spice.figures("ron_ohm = 32.5\ncrf_f = nan\nnoise = abc\n")
    assert values["ron_ohm"] == 32.5
    with pytest.raises(spice.SimulationError):
        spice.finite("rfcap", values, ["crf_f"])
    with pytest.raises(spice.SimulationError):
        spice.finite("rfcap", values, ["cnode_f"])


def test_failed_run_in_a_log_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_log("ota.sp", "Note: ok\nError: no such vector fwd\n", 0)
    with pytest.raises(spice.SimulationError):
        spice.check_log("ota.sp", "Unknown model type psp103va - ignored\n", 0)
    with pytest.raises(spice.SimulationError):
        spice.check_log("ota.sp", "fine\n", 1)


def test_mismatch_header_selects_the_kit_sections(tmp_path):
    library = tmp_path / "corner.lib"
    library.write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_tt_mismatch\n.ENDL mos_tt_mismatch\n.LIB dio_tt\n.ENDL\n")
    header = f".lib {library} mos_tt\n.lib {library} dio_tt\n.option seed=1\n.temp 27\n"
    text = spice.mismatch_header(header, 11)
    assert f".lib {library} mos_tt_mismatch" in text
    assert f".lib {library} dio_tt\n" in text
    assert ".option seed=11" in text and "seed=1\n" not in text


def test_bench_outside_signoff_fails():
    result = run_module("model.bench")
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr
    assert "gain_error_db" not in result.stdout


# the mismatch samples, model beside transistors

def test_compare_predicts_the_samples():
    result = run_module("model.compare", CASES / "model_values.csv", CASES / "model_params.json")
    assert result.returncode == 0, result.stderr
    rows = [line.split("|") for line in result.stdout.splitlines() if line.startswith("| ") and "sample" not in line]
    assert [float(row[4]) for row in rows] == [-2.1, -2.1, -4.0]
    # code 0 keeps the sign that the search took
    assert [row[3].strip() for row in rows] == ["-4", "+5", "-0"]
    assert figures(result.stdout)["worst_difference_mv"] == pytest.approx(5.0)


def test_compare_with_a_garbled_parameter_fails(tmp_path):
    data = json.loads((CASES / "model_params.json").read_text())
    del data["settling"]["tail_ns"]
    broken = tmp_path / "model.json"
    broken.write_text(json.dumps(data))
    result = run_module("model.compare", CASES / "model_values.csv", broken)
    assert result.returncode != 0
    assert "missing or garbled" in result.stderr


def test_compare_without_samples_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,typ,21.8,dB,schematic\n")
    result = run_module("model.compare", values, CASES / "model_params.json")
    assert result.returncode != 0
