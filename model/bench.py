import argparse
import json
import math
import resource
import sys

import numpy as np

from meas.raw import RawError
from meas.signals import MeasureError
from model import blocks, gain, search, spice


def figure(name, value):
    if not math.isfinite(value):
        raise gain.ModelError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def dac_scale(network, noise_gain):
    # the dac steps come with the lo held and 200 ohm across the quad, whose loop gain differs a little
    # from the running lo's
    held = 1 + 2 * network.r_f / (gain.SOURCE_OHM + 2 * network.r_on)
    return (1 + held / network.ota_gain) / (1 + noise_gain / network.ota_gain)


def running_dac(zero, bits, half, scale):
    return search.Dac(
        zero={sign: zero[sign] * scale for sign in (0, 1)},
        bits={sign: [step * scale for step in bits[sign]] for sign in (0, 1)},
        half={sign: half[sign] * scale for sign in (0, 1)},
    ).check()


def settling(r_f, c_f2, r_t, c_f, fu_cal_hz, zout):
    frequency, impedance = zout
    z_tail = float(np.interp(math.log10(1 / (2 * math.pi * r_t * c_f)), np.log10(frequency), impedance))
    return search.Settling(
        tau_ns=(r_f * c_f2 + 1 / (2 * math.pi * fu_cal_hz)) * 1e9,
        tail=z_tail / (r_t + z_tail),
        tail_ns=r_t * c_f * 1e9,
    ).check()


def untrimmed(output, ground, noise_gain, half):
    # with the lo running, the ota's input offset times the noise gain plus the current offsets through
    # R_F. The draws ran with the half unit on, which the search starts without.
    running = ground * noise_gain + (output - ground)
    return running[:, 0] - half, running[:, 1] - running[:, 0]


def comparator_noise_mv(pair_nv, integration):
    return pair_nv * 1e-9 * math.sqrt(1 / (2 * integration)) * 1e3


def measure(corner, jobs):
    channel_seed, latch_seed, draw_seed = blocks.seeds(corner.name)
    results = spice.run(blocks.prepare_levels(corner).values(), jobs)
    zero, bits, half, bias = blocks.dac_levels(results["dac"][0])
    results.update(spice.run(blocks.prepare(corner, bias).values(), jobs))

    r_f, c_f2, r_t, c_f = spice.finite("fb", results["fb"][0], ["rf_ohm", "cf2_f", "rt_ohm", "cf_f"])
    (r_on,) = spice.finite("quad", results["quad"][0], ["ron_ohm"])
    c_rf, r_rf, c_node = spice.finite("rfcap", results["rfcap"][0], ["crf_f", "rrf_ohm", "cnode_f"])
    ota = blocks.ota_figures(corner.folder)

    # gain part
    network = gain.Network(r_f=r_f, r_on=r_on, c_rf=c_rf, r_rf=max(r_rf, 1e-3), c_node=c_node,
                           ota_gain=ota["ota_gain_cal"]).check()
    curve = gain.conductance_curve(*blocks.switch_table(corner.folder))
    waveform = gain.waveform(*blocks.gate_waveforms(corner.folder), curve)
    model_db = gain.conversion_gain_db(network, waveform)
    transistor_db = blocks.transistor_gain(corner.folder)
    noise_gain = gain.noise_gain(network, waveform)

    # search part
    dac = running_dac(zero, bits, half, dac_scale(network, noise_gain))
    loop = settling(r_f, c_f2, r_t, c_f, ota["fu_cal_hz"], ota["zout"])
    output, ground = blocks.mismatch_offsets(corner.folder)
    offsets, shifts = untrimmed(output, ground, noise_gain, dac.half[0])
    trips = blocks.latch_trips(results["latch"][0], corner.vdd)
    (pair_nv,) = spice.finite("latch_noise", results["latch_noise"][0], ["pair_noise_nv"])
    integration = blocks.integration_time(corner.folder, corner.vdd)
    noise_mv = comparator_noise_mv(pair_nv, integration)

    offset = search.Spread.of(offsets, "untrimmed offsets")
    trip = search.Spread.of(trips, "latch trip points")
    shift = search.Spread.of(shifts, "mode shifts")
    population = search.draws(offset, trip, shift, noise_mv, seed=draw_seed)
    yield_pct, misses, outcomes = search.yield_run(population, dac, loop)

    figure("gain_model_db", model_db)
    figure("gain_transistor_db", transistor_db)
    figure("gain_error_db", abs(model_db - transistor_db))
    figure("gain_baseline_db", gain.baseline_db(r_f, r_on, c_rf))
    figure("yield_pct", yield_pct)
    figure("misses", len(misses))
    search.print_misses(misses)

    figure("rf_ohm", r_f)
    figure("ron_ohm", r_on)
    figure("vg_mv", bias["vg"] * 1e3)
    figure("out_cm_mv", bias["vcm"] * 1e3)
    figure("crf_pf", c_rf * 1e12)
    figure("cnode_ff", c_node * 1e15)
    figure("lo_share_pct", 100 * waveform.share)
    figure("lo_overlap_pct", 100 * waveform.overlap)
    figure("lo_gap_pct", 100 * waveform.gap)
    figure("noise_gain", noise_gain)
    figure("ota_gain_cal_db", 20 * math.log10(ota["ota_gain_cal"]))
    figure("ota_gain_rx_db", 20 * math.log10(ota["ota_gain_rx"]))
    figure("gbw_cal_mhz", ota["gbw_cal_hz"] / 1e6)
    figure("gbw_rx_mhz", ota["gbw_rx_hz"] / 1e6)
    figure("fu_cal_mhz", ota["fu_cal_hz"] / 1e6)
    figure("tau_ns", loop.tau_ns)
    figure("tail_pct", 100 * loop.tail)
    figure("tail_ns", loop.tail_ns)
    figure("msb_step_mv", abs(dac.bits[0][5]))
    figure("lsb_mv", abs(dac.bits[0][0]))
    figure("half_mv", abs(dac.half[0]))
    figure("offset_mean_mv", offset.mean)
    figure("offset_sigma_mv", offset.sigma)
    figure("offset_min_mv", float(np.min(offsets)))
    figure("offset_max_mv", float(np.max(offsets)))
    figure("vos_sigma_uv", 1e3 * float(np.std(ground[:, 0], ddof=1)))
    figure("trip_mean_mv", trip.mean)
    figure("trip_sigma_mv", trip.sigma)
    figure("latch_split_min_mv", results["latch"][0]["split_min_mv"])
    figure("latch_q_late_reads", spice.finite("latch", results["latch"][0], ["q_late_reads"])[0])
    figure("shift_mean_mv", shift.mean)
    figure("shift_sigma_mv", shift.sigma)
    figure("cmp_noise_mv", noise_mv)
    figure("channel_seed", channel_seed)
    figure("latch_seed", latch_seed)
    figure("draw_seed", draw_seed)
    figure("integration_ps", integration * 1e12)
    print("model note: cmp_noise_mv is an estimate, the .noise density of the latch's input pair at the "
          "start of its integration over a bandwidth of 1 / (2 integration_ps), with the integration "
          "taken from the strobe to the fall of the latch outputs' common mode to vdd/2")

    parameters = {
        "corner": corner.name,
        "dac": {"zero": dac.zero, "bits": dac.bits, "half": dac.half},
        "settling": vars(loop),
        "offset": vars(offset), "trip": vars(trip), "shift": vars(shift), "noise_mv": noise_mv,
        "gain_model_db": model_db, "gain_transistor_db": transistor_db,
        "draws": [{"seed": draw.seed, "offset_mv": draw.offset_mv, "code": outcome.label,
                   "residual_mv": outcome.residual_mv} for draw, outcome in zip(population, outcomes)],
    }
    (corner.folder / "model.json").write_text(json.dumps(parameters, indent=1))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.bench", description="behavioural model of the channel at one corner")
    parser.add_argument("--jobs", type=int, default=spice.JOBS, help="parallel ngspice runs, at most 3")
    args = parser.parse_args(argv)
    try:
        if not 1 <= args.jobs <= spice.JOBS:
            raise gain.ModelError(f"--jobs must be 1 to {spice.JOBS}")
        corner = spice.Corner.from_environment()
        start = cpu_seconds()
        results = measure(corner, args.jobs)
        for name, (_, seconds) in sorted(results.items()):
            figure(f"cpu_{name}_s", seconds)
        figure("cpu_min", (cpu_seconds() - start) / 60)
    except (spice.SimulationError, gain.ModelError, search.SearchError, MeasureError, RawError, OSError,
            ValueError, KeyError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
