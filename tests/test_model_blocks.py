import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, binary_dac, still, write_raw
from meas.raw import RawError
from model import bench, blocks, gain, search, spice
from model.gain import LO_HZ

VDD = 1.2
FREQUENCY = np.logspace(3, 10, 141)


# ota figures

def single_pole(gain_dc, pole_hz):
    return gain_dc / (1 + 1j * FREQUENCY / pole_hz)


def write_loop(folder, stem, loop, zout):
    # Tian's two runs for a chosen T, with Tv = 2 T and Ti taken from T = (Tv Ti - 1) / (Tv + Ti + 2)
    t_voltage = 2 * loop
    t_current = (2 * loop ** 2 + 2 * loop + 1) / loop
    i_forward = 1 / (1 + t_current)
    scale = FREQUENCY + 0j
    ones = np.ones_like(scale)
    write_raw(folder / f"{stem}_v.raw", [("AC Analysis", {"frequency": scale, "fwd": ones, "ret": -t_voltage,
                                                          "i(ip)": -0.5 * ones})])
    write_raw(folder / f"{stem}_i.raw", [("AC Analysis", {"frequency": scale, "fwd": zout, "ret": ones,
                                                          "i(ip)": -i_forward})])


def ota_folder(folder):
    zout = 500 / (1 + 1j * FREQUENCY / 1e6)
    write_loop(folder, "ota_0", single_pole(3000, 50e3), zout)
    write_loop(folder, "ota_1", single_pole(1000, 200e3), zout)
    write_loop(folder, "ota_2", single_pole(800, 100e3), zout)
    return folder


def test_loop_run_returns_the_written_loop_gain(tmp_path):
    ota_folder(tmp_path)
    frequency, loop, output = blocks.loop_run(tmp_path, "ota_1")
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(loop, single_pole(1000, 200e3), rtol=1e-9)
    assert abs(output[0]) == pytest.approx(500, rel=1e-6)


def test_ota_figures_of_single_pole_loops(tmp_path):
    figures = blocks.ota_figures(ota_folder(tmp_path))
    # receive 3000 with its pole at 50 kHz, calibration 1000 at 200 kHz, the third loop crosses unity
    # at 100 kHz sqrt(800^2 - 1)
    assert figures["ota_gain_rx"] == pytest.approx(3000, rel=1e-3)
    assert figures["ota_gain_cal"] == pytest.approx(1000, rel=1e-3)
    assert figures["gbw_rx_hz"] == pytest.approx(150e6, rel=0.02)
    assert figures["gbw_cal_hz"] == pytest.approx(200e6, rel=0.02)
    assert figures["fu_cal_hz"] == pytest.approx(80e6, rel=0.01)
    frequency, impedance = figures["zout"]
    assert np.interp(6, np.log10(frequency), impedance) == pytest.approx(500 / math.sqrt(2), rel=1e-3)


def test_ota_without_a_pole_in_the_band_fails(tmp_path):
    ota_folder(tmp_path)
    write_loop(tmp_path, "ota_1", 1000 + 0 * FREQUENCY + 0j, np.ones(len(FREQUENCY)) + 0j)
    with pytest.raises(gain.ModelError):
        blocks.ota_figures(tmp_path)


def test_ota_with_a_missing_run_fails(tmp_path):
    ota_folder(tmp_path)
    (tmp_path / "ota_2_i.raw").unlink()
    with pytest.raises(RawError):
        blocks.ota_figures(tmp_path)


# latch record and trip points

def latch_record(folder, strobe_ns=0.5, fall_ns=(0.6, 1.0)):
    # strobe 30 ps edge, both outputs fall together from vdd to 0.2 vdd over fall_ns
    time = np.linspace(0, 2e-9, 401)
    strobe = np.interp(time, [0, strobe_ns * 1e-9, (strobe_ns + 0.03) * 1e-9, 2e-9], [0, 0, VDD, VDD])
    outputs = np.interp(time, [0, fall_ns[0] * 1e-9, fall_ns[1] * 1e-9, 2e-9], [VDD, VDD, 0.2 * VDD, 0.2 * VDD])
    write_raw(folder / "latch_last.raw", [("Transient Analysis", {
        "time": time, "v(stb1)": strobe, "v(xcmp1.outa)": outputs, "v(xcmp1.outb)": outputs})])


def test_integration_runs_from_the_strobe_to_the_outputs_at_half_supply(tmp_path):
    # strobe at vdd/2 at 0.515 ns, outputs at vdd/2 at 0.6 + 0.4 (0.5 / 0.8) = 0.85 ns
    latch_record(tmp_path)
    assert blocks.integration_time(tmp_path, VDD) == pytest.approx(0.335e-9, rel=1e-3)


def test_outputs_falling_before_the_strobe_fail(tmp_path):
    latch_record(tmp_path, strobe_ns=1.2)
    with pytest.raises(gain.ModelError):
        blocks.integration_time(tmp_path, VDD)


def test_latch_record_without_a_strobe_fails(tmp_path):
    latch_record(tmp_path, strobe_ns=2.5)
    with pytest.raises(gain.ModelError):
        blocks.integration_time(tmp_path, VDD)


def test_latch_trips_in_instance_order():
    values = {"split_min_mv": 1150.0, "trip_1_mv": -1.5, "trip_2_mv": 0.8, "trip_3_mv": 2.25}
    assert list(blocks.latch_trips(values, VDD, count=3)) == [-1.5, 0.8, 2.25]


def test_latch_trip_at_the_range_end_fails():
    values = {"split_min_mv": 1150.0, "trip_1_mv": -1.5, "trip_2_mv": 12.6, "trip_3_mv": 2.25}
    with pytest.raises(gain.ModelError, match="instances 2"):
        blocks.latch_trips(values, VDD, count=3)


@pytest.mark.parametrize("split", [500.0, None])
def test_latch_read_without_a_split_fails(split):
    values = {"trip_1_mv": -1.5, "trip_2_mv": 0.8, "trip_3_mv": 2.25}
    if split is not None:
        values["split_min_mv"] = split
    with pytest.raises((gain.ModelError, spice.SimulationError)):
        blocks.latch_trips(values, VDD, count=3)


def test_latch_with_a_missing_trip_fails():
    with pytest.raises(spice.SimulationError):
        blocks.latch_trips({"split_min_mv": 1150.0, "trip_1_mv": -1.5, "trip_2_mv": 0.8}, VDD, count=3)


def run_latch_search(folder, kinds):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "model_latch.cir", folder / "model_latch.cir")
    lines = []
    for k, kind in enumerate(kinds, start=1):
        lines += [f"rstb{k} clk stb{k} 1", f"xcmp{k} inp{k} cm stb{k} q{k} qb{k} vdd 0 latch_{kind}",
                  f"vi{k} inp{k} cm dc 0"]
    (folder / "instances.sp").write_text("\n".join(lines) + "\n")
    (folder / "latch_search.ctl").write_text(blocks.latch_search(count=len(kinds)))
    result = subprocess.run(["ngspice", "-b", "model_latch.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    return result


def test_latch_search_finds_known_trip_points(tmp_path):
    # 6 halvings of +-12.8 mV: +3 mV ends between 2.8 and 3.2 mV, -5 mV between -5.2 and -4.8 mV
    result = run_latch_search(tmp_path, ["plus", "minus"])
    spice.check_log("model_latch.cir", result.stdout + result.stderr, result.returncode)
    values = spice.figures(result.stdout)
    assert list(blocks.latch_trips(values, VDD, count=2)) == pytest.approx([3.0, -5.0], abs=1e-9)
    assert values["split_min_mv"] == pytest.approx(1200, abs=1e-6)


def test_latch_search_refuses_a_read_without_a_decision(tmp_path):
    result = run_latch_search(tmp_path, ["plus", "undecided"])
    with pytest.raises(spice.SimulationError, match="latch instance 2 undecided at read 1"):
        spice.check_log("model_latch.cir", result.stdout + result.stderr, result.returncode)


def test_latch_search_reads_the_strongarm_and_counts_a_late_q(tmp_path):
    # q holds low: read 1 at 0 V decides low, reads 2 to 6 (6.4 mV down to 0.4 mV) decide high and
    # count, and the search ends between 0 and 0.4 mV about the strongarm's 0 V
    result = run_latch_search(tmp_path, ["plus", "held"])
    spice.check_log("model_latch.cir", result.stdout + result.stderr, result.returncode)
    values = spice.figures(result.stdout)
    assert list(blocks.latch_trips(values, VDD, count=2)) == pytest.approx([3.0, 0.2], abs=1e-9)
    assert values["q_late_reads"] == 5


# dac levels and mismatch draws

def dac_values():
    values = {"zero_0_mv": 2.0, "zero_1_mv": -3.0, "half_0_mv": 7.0, "half_1_mv": -8.0,
              "vg_0_mv": 270.0, "vg_1_mv": 272.0, "out_cm_0_mv": 610.0, "out_cm_1_mv": 614.0}
    for k in range(6):
        values[f"bit{k}_0_mv"] = 2.0 + 10 * 2 ** k
        values[f"bit{k}_1_mv"] = -3.0 - 11 * 2 ** k
    return values


def test_dac_levels_are_steps_from_each_signs_zero():
    zero, bits, half, bias = blocks.dac_levels(dac_values())
    assert zero == {0: 2.0, 1: -3.0}
    assert half == {0: 5.0, 1: -5.0}
    assert bits[0] == [10 * 2 ** k for k in range(6)]
    assert bits[1] == [-11 * 2 ** k for k in range(6)]
    assert bias["vg"] == pytest.approx(0.271)
    assert bias["vcm"] == pytest.approx(0.612)


def test_dac_levels_with_a_missing_bit_fail():
    values = dac_values()
    del values["bit4_1_mv"]
    with pytest.raises(spice.SimulationError):
        blocks.dac_levels(values)


def mismatch_raw(folder, points=2):
    sweep = np.linspace(VDD, 0, points)
    vectors = {"v-sweep": sweep}
    for k in range(1, 4):
        vectors[f"v(outp{k})"] = 0.6 + np.linspace(0.010 * k, 0.012 * k, points)
        vectors[f"v(outn{k})"] = 0.6 + np.zeros(points)
        vectors[f"v(xdut{k}.xopen.vgp)"] = 0.27 + np.linspace(0.001 * k, 0.0015 * k, points)
        vectors[f"v(xdut{k}.xopen.vgn)"] = 0.27 + np.zeros(points)
    write_raw(folder / "mismatch.raw", [("DC transfer characteristic", vectors)])


def test_mismatch_offsets_are_outp_minus_outn_in_mv(tmp_path):
    mismatch_raw(tmp_path)
    output, ground = blocks.mismatch_offsets(tmp_path, count=3)
    assert output == pytest.approx(np.array([[10, 12], [20, 24], [30, 36]]), abs=1e-9)
    assert ground == pytest.approx(np.array([[1, 1.5], [2, 3], [3, 4.5]]), abs=1e-9)


def test_mismatch_sweep_of_three_points_fails(tmp_path):
    mismatch_raw(tmp_path, points=3)
    with pytest.raises(gain.ModelError):
        blocks.mismatch_offsets(tmp_path, count=3)


def test_mismatch_with_a_missing_instance_fails(tmp_path):
    mismatch_raw(tmp_path)
    with pytest.raises(RawError):
        blocks.mismatch_offsets(tmp_path, count=4)


# switch tables and the transistor gain

def test_switch_table_columns(tmp_path):
    (tmp_path / "quad_g.txt").write_text(" 0.0 0.0\n 0.5 0.001\n 1.0 0.02\n 1.5 0.04\n")
    gate, conductance = blocks.switch_table(tmp_path)
    assert list(gate) == [0.0, 0.5, 1.0, 1.5]
    assert list(conductance) == [0.0, 0.001, 0.02, 0.04]


@pytest.mark.parametrize("text", ["0.0\n0.5\n1.0\n", "0.0 0.1\n0.5 abc\n", None])
def test_garbled_or_missing_switch_table_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "quad_g.txt").write_text(text)
    with pytest.raises(gain.ModelError):
        blocks.switch_table(tmp_path)


def test_gate_waveforms_columns(tmp_path):
    (tmp_path / "lo_gates.txt").write_text("0 0.1 0 1.2\n1e-12 0.4 1e-12 0.9\n2e-12 1.3 2e-12 -0.1\n")
    time, lop, lon = blocks.gate_waveforms(tmp_path)
    assert list(time) == [0, 1e-12, 2e-12]
    assert list(lop) == [0.1, 0.4, 1.3]
    assert list(lon) == [1.2, 0.9, -0.1]


def test_gate_waveforms_on_two_time_bases_fail(tmp_path):
    (tmp_path / "lo_gates.txt").write_text("0 0.1 0 1.2\n1e-12 0.4 2e-12 0.9\n")
    with pytest.raises(gain.ModelError):
        blocks.gate_waveforms(tmp_path)


def gain_raws(folder, in_phase=8.0, quadrature=6.0, phases=(0, 90, 180)):
    # differential output offset 50 mV plus the emf times the gain in each phase, under an lo ripple
    time = np.arange(0, 12e-9, 1e-12)
    for phase in phases:
        angle = math.radians(phase)
        level = 0.05 + blocks.GAIN_EMF_V * (in_phase * math.cos(angle) + quadrature * math.sin(angle))
        ripple = 0.1 * np.sin(2 * math.pi * LO_HZ * time)
        write_raw(folder / f"gain_{phase}.raw", [("Transient Analysis", {
            "time": time, "v(outp)": 0.6 + level / 2 + ripple, "v(outn)": 0.6 - level / 2 + 0 * time})])


def test_transistor_gain_of_known_levels(tmp_path):
    # hypot(8, 6) = 10, 20 dB
    gain_raws(tmp_path)
    assert blocks.transistor_gain(tmp_path) == pytest.approx(20.0, abs=1e-3)


def test_transistor_gain_with_a_missing_phase_fails(tmp_path):
    gain_raws(tmp_path, phases=(0, 180))
    with pytest.raises(RawError):
        blocks.transistor_gain(tmp_path)


def test_transistor_gain_with_swapped_phases_fails(tmp_path):
    gain_raws(tmp_path, in_phase=-8.0)
    with pytest.raises(gain.ModelError):
        blocks.transistor_gain(tmp_path)


def test_gain_deck_runs_three_phases(tmp_path):
    deck = tmp_path / "gain.sp"
    shutil.copy(blocks.GAIN_DECK, deck)
    text = blocks.shorten_gain(deck).read_text()
    assert "foreach angle 0 90 180\n" in text and "270" not in text.split(".control")[1]
    assert text.endswith(".endc\n.end\n")
    with pytest.raises(gain.ModelError):
        blocks.shorten_gain(deck)


# the bench's assembly

def test_dac_steps_scaled_to_the_running_lo():
    # held noise gain 1 + 5400 / 260 = 21.769, (1 + 0.21769) / (1 + 0.21) = 1.006357
    network = gain.Network(r_f=2700.0, r_on=30.0, c_rf=3e-12, r_rf=1e-3, c_node=1e-15, ota_gain=100.0)
    scale = bench.dac_scale(network, 21.0)
    assert scale == pytest.approx(1.006357, abs=1e-6)
    zero, bits, half, _ = blocks.dac_levels(dac_values())
    dac = bench.running_dac(zero, bits, half, 2.0)
    assert dac.zero == {0: 4.0, 1: -6.0}
    assert dac.half == {0: 10.0, 1: -10.0}
    assert dac.bits[1][5] == -704.0


def test_settling_of_the_calibration_loop():
    # tau 2700 ohm x 1 pF + 1 / (2 pi 100 MHz) = 4.2915 ns; tail pole at 1 / (2 pi 10 kohm 39 pF) =
    # 408.1 kHz, where the output impedance, 1000 ohm at 100 kHz and 500 ohm at 1 MHz, is 694.6 ohm
    zout = (np.array([1e5, 1e6]), np.array([1000.0, 500.0]))
    loop = bench.settling(2700.0, 1e-12, 1e4, 39e-12, 100e6, zout)
    assert loop.tau_ns == pytest.approx(4.2915, abs=1e-4)
    assert loop.tail_ns == pytest.approx(390.0)
    assert loop.tail == pytest.approx(694.62 / 10694.62, rel=1e-4)


def test_untrimmed_offsets_and_shifts():
    # running = ground x 20 + (output - ground), calibration column less the half unit
    output = np.array([[30.0, 31.0], [-40.0, -41.0]])
    ground = np.array([[1.0, 1.1], [-2.0, -2.2]])
    offsets, shifts = bench.untrimmed(output, ground, 20.0, 2.5)
    assert offsets == pytest.approx([46.5, -80.5])
    assert shifts == pytest.approx([2.9, -4.8])


def test_comparator_noise_over_half_the_inverse_integration():
    # 10 nV/rtHz over 1 / (2 x 250 ps) = 2 GHz is 0.447 mV
    assert bench.comparator_noise_mv(10.0, 250e-12) == pytest.approx(0.44721, abs=1e-5)


def test_seeds_differ_at_every_corner():
    chosen = [blocks.seeds(name) for name in ("typ", "slow_hot", "slow_cold", "fast_cold")]
    values = [seed for group in chosen for seed in group[:2]]
    assert len(set(values)) == 8
    assert len({group[2] for group in chosen}) == 4
    with pytest.raises(gain.ModelError):
        blocks.seeds("nokit_tt")


# the search's own arithmetic

def test_sign_zero_is_counted_from_sign_zeros_level():
    dac = search.Dac(zero={0: 1.0, 1: 4.0}, bits={0: [1.0] * 6, 1: [-1.0] * 6}, half={0: 0.5, 1: -0.5})
    assert dac.level(0, 0) == 0.0
    assert dac.level(1, 0) == 3.0
    assert dac.level(1, 5, half=True) == pytest.approx(3.0 - 2.0 - 0.5)


def test_first_trial_settles_with_tau():
    # offset 100 mV takes sign 1, the MSB trial steps -320 mV and is e^-8 short of it at the strobe
    dac, loop = binary_dac(), still()
    result = search.run(search.Draw(offset_mv=100.0, trip_mv=0.0, shift_mv=0.0), dac, loop)
    assert result.levels[1] == pytest.approx(-220 + 320 * math.exp(-8), abs=1e-9)


def test_shift_is_added_after_the_search():
    dac, loop = binary_dac(), still()
    plain = search.run(search.Draw(offset_mv=37.0, trip_mv=0.0, shift_mv=0.0), dac, loop)
    shifted = search.run(search.Draw(offset_mv=37.0, trip_mv=0.0, shift_mv=1.5), dac, loop)
    assert shifted.code == plain.code
    assert shifted.residual_mv - plain.residual_mv == pytest.approx(1.5)


def test_draws_take_their_means_and_sigmas():
    fixed = search.draws(search.Spread(5.0, 0.0), search.Spread(2.0, 0.0), search.Spread(-0.3, 0.0), 0.2,
                         count=3)
    assert [(draw.offset_mv, draw.trip_mv, draw.shift_mv) for draw in fixed] == [(5.0, 2.0, -0.3)] * 3
    spread = search.draws(search.Spread(0.0, 10.0), search.Spread(0.0, 2.0), search.Spread(0.0, 0.1), 0.2)
    assert np.std([draw.offset_mv for draw in spread]) == pytest.approx(10.0, rel=0.15)
    assert np.std([draw.trip_mv for draw in spread]) == pytest.approx(2.0, rel=0.15)
    assert np.std([draw.shift_mv for draw in spread]) == pytest.approx(0.1, rel=0.15)


def test_draws_of_another_seed_differ():
    spreads = (search.Spread(0.0, 10.0), search.Spread(0.0, 2.0), search.Spread(0.0, 0.1))
    first = search.draws(*spreads, 0.2, count=5, seed=1000)
    second = search.draws(*spreads, 0.2, count=5, seed=2000)
    assert [draw.seed for draw in second] == [2000, 2001, 2002, 2003, 2004]
    assert all(a.offset_mv != b.offset_mv for a, b in zip(first, second))
