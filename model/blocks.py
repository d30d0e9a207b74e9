import math
from pathlib import Path

import numpy as np

from meas import raw
from meas.gain import output_dc
from meas.loop import tian_loop_gain, unity_crossings
from meas.signals import MeasureError, fall_3db
from model import spice
from model.gain import LO_HZ, ModelError

INSTANCES = 30
# mismatch seeds of the channel and latch runs and the first seed of the 200 draws, fixed a corner
SEEDS = {
    "typ": (11, 12, 1000),
    "slow_hot": (21, 22, 2000),
    "slow_cold": (31, 32, 3000),
    "fast_cold": (41, 42, 4000),
}
LATCH_STEPS = 6
LATCH_SPAN_V = 0.0128
GAIN_EMF_V = 0.01
# the gain bench's own tolerance and step
GAIN_PARAMS = {"gamp": GAIN_EMF_V, "tstop": "40n", "tsave": "30n", "tmax": "20p", "reltol": "5e-3"}
GAIN_PERIODS = 20
GAIN_DECK = spice.ROOT / "benches" / "gain.sp"
GAIN_LOOP = "foreach angle 0 90 180 270"
GAIN_PHASES = (0, 90, 180)


def channel_instances(count=INSTANCES):
    lines = []
    for k in range(1, count + 1):
        lines += [
            f"xdut{k} rfp{k} rfn{k} lop lon outp{k} outn{k} cal done sign m5 m4 m3 m2 m1 m0 strobe cmp{k} vdd 0 channel",
            f"rrfp{k} rfp{k} 0 100",
            f"rrfn{k} rfn{k} 0 100",
            f"clp{k} outp{k} 0 1p",
            f"cln{k} outn{k} 0 1p",
            f"rlf{k} outp{k} outn{k} 20k",
            f".save v(outp{k}) v(outn{k}) v(xdut{k}.xopen.vgp) v(xdut{k}.xopen.vgn)",
        ]
    return "\n".join(lines) + "\n"


def latch_instances(count=INSTANCES):
    lines = []
    for k in range(1, count + 1):
        lines += [
            f"xclk{k} clk vdd stb{k} dly{k} vdd 0 clk_buf",
            f"xcmp{k} inp{k} cm stb{k} q{k} qb{k} vdd 0 strongarm",
            f"vi{k} inp{k} cm dc 0",
            f"cq{k} q{k} 0 5f",
            f"cqb{k} qb{k} 0 5f",
        ]
    return "\n".join(lines) + "\n"


def latch_search(count=INSTANCES, steps=LATCH_STEPS, span=LATCH_SPAN_V):
    # Binary search of every latch's trip point at once, one short transient a step. Each read takes the
    # strongarm's own outputs, which must have separated by half the supply, and prints an error naming
    # the instance and read otherwise. The SR latch after them may not have followed by the end of the
    # 2 ns run, so q is not read, and the reads where it has not are counted.
    k_all = range(1, count + 1)
    lines = ["save v(stb1) " + " ".join(f"v(q{k}) v(xcmp{k}.outa) v(xcmp{k}.outb)" for k in k_all)]
    lines += [f"let lo{k} = {-span}" for k in k_all] + [f"let hi{k} = {span}" for k in k_all]
    lines += ["let half = 0.5 * high", "let split = high", "let late = 0", "let read = 0", f"repeat {steps}",
              "  let read = read + 1"]
    for k in k_all:
        lines += [f"  let mid{k} = (lo{k} + hi{k}) / 2", f"  alter vi{k} dc = $&mid{k}"]
    lines += ["  tran 20p 2n 0 20p", "  let last = length(time) - 1"]
    for k in k_all:
        lines += [
            f"  let s{k} = v(xcmp{k}.outb)[last] - v(xcmp{k}.outa)[last]",
            f"  if abs(s{k}) < split",
            f"    let split = abs(s{k})",
            "  end",
            f"  if abs(s{k}) < half",
            f'    echo "error: latch instance {k} undecided at read $&read, outb - outa = $&s{k} V"',
            "  end",
            f"  if (v(q{k})[last] - half) * s{k} <= 0",
            "    let late = late + 1",
            "  end",
            f"  if s{k} > 0",
            f"    let hi{k} = mid{k}",
            "  else",
            f"    let lo{k} = mid{k}",
            "  end",
        ]
    lines += ["end", "write latch_last.raw v(stb1) v(xcmp1.outa) v(xcmp1.outb)",
              "let split_mv = 1e3 * split", 'echo "split_min_mv = $&split_mv"', 'echo "q_late_reads = $&late"']
    for k in k_all:
        lines += [f"let trip{k} = 1e3 * (lo{k} + hi{k}) / 2", f'echo "trip_{k}_mv = $&trip{k}"']
    return "\n".join(lines) + "\n"


def seeds(name):
    if name not in SEEDS:
        raise ModelError(f"no mismatch seeds for corner {name}")
    return SEEDS[name]


def prepare_levels(corner):
    # the dac run comes first, because its operating point gives the other runs their bias levels
    return {"dac": spice.compose("dac.sp", corner, "dac")}


def prepare(corner, bias):
    channel_seed, latch_seed, _ = seeds(corner.name)
    folder = corner.folder
    (folder / "instances.sp").write_text(channel_instances())
    (folder / "latch_instances.sp").write_text(latch_instances())
    (folder / "latch_search.ctl").write_text(latch_search())
    header = corner.header.read_text()
    levels = {key: f"{value:.6g}" for key, value in bias.items()}
    decks = {
        "gain": shorten_gain(spice.compose(GAIN_DECK, corner, "gain", params=GAIN_PARAMS)),
        "mismatch": spice.compose("mismatch.sp", corner, "mismatch", header=spice.mismatch_header(header, channel_seed)),
        "latch": spice.compose("latch.sp", corner, "latch", header=spice.mismatch_header(header, latch_seed),
                               levels=False, params=levels),
        "ota": spice.compose("ota.sp", corner, "ota"),
        "fb": spice.compose("fb.sp", corner, "fb", levels=False, params=levels),
        "latch_noise": spice.compose("latch_noise.sp", corner, "latch_noise", levels=False, params=levels),
    }
    for name in ("quad", "rfcap", "lo"):
        decks[name] = spice.compose(f"{name}.sp", corner, name, levels=False, params={"vg": levels["vg"]})
    return decks


def shorten_gain(deck):
    # the model's copy of the gain bench drops the 270 deg run, a quarter of the bench
    lines = deck.read_text().splitlines()
    if lines.count(GAIN_LOOP) != 1 or lines[-1].strip().lower() != ".end":
        raise ModelError(f"{deck}: no single '{GAIN_LOOP}' line, or no .end at its end")
    lines[lines.index(GAIN_LOOP)] = "foreach angle " + " ".join(map(str, GAIN_PHASES))
    deck.write_text("\n".join(lines) + "\n")
    return deck


def three_phase_gain(levels, amplitude):
    # The offset and the tone's own dc are the same in every phase, so the mean of the 0 and 180 deg
    # levels stands in for the 270 deg run. The terms that it misses vary as twice the phase and are
    # second order in the tone.
    in_phase = levels[0] - levels[180]
    if amplitude <= 0 or not in_phase > 0:
        raise ModelError(f"gain run: no positive in-phase swing (V0 - V180 = {in_phase * 1e3:.4g} mV)")
    offset = (levels[0] + levels[180]) / 2
    return 20 * math.log10(math.hypot(in_phase / (2 * amplitude), (levels[90] - offset) / amplitude))


def transistor_gain(folder):
    levels = {phase: output_dc(folder / f"gain_{phase}.raw", 1 / LO_HZ, GAIN_PERIODS) for phase in GAIN_PHASES}
    return three_phase_gain(levels, GAIN_EMF_V)


def dac_levels(values):
    # steps in mV against each sign's code 0, and the bias levels in V (virtual grounds, output common mode)
    zero, bits, half, vg, cm = {}, {}, {}, [], []
    for sign in (0, 1):
        zero[sign], half_level, level_vg, level_cm = spice.finite(
            "dac", values, [f"zero_{sign}_mv", f"half_{sign}_mv", f"vg_{sign}_mv", f"out_cm_{sign}_mv"])
        half[sign] = half_level - zero[sign]
        bits[sign] = [level - zero[sign]
                      for level in spice.finite("dac", values, [f"bit{k}_{sign}_mv" for k in range(6)])]
        vg.append(level_vg)
        cm.append(level_cm)
    return zero, bits, half, {"vg": float(np.mean(vg)) / 1e3, "vcm": float(np.mean(cm)) / 1e3}


def loop_run(folder, stem):
    voltage = raw.load(folder / f"{stem}_v.raw", "ac")
    current = raw.load(folder / f"{stem}_i.raw", "ac")
    frequency = voltage.scale.real
    loop = tian_loop_gain(voltage.vector("fwd"), voltage.vector("ret"), current.vector("i(ip)"))
    return frequency, loop, current.vector("fwd")


def ota_figures(folder):
    figures = {}
    for mode, name in ((0, "rx"), (1, "cal")):
        frequency, loop, _ = loop_run(folder, f"ota_{mode}")
        low = abs(loop[0])
        try:
            pole = fall_3db(frequency, loop)
        except MeasureError:
            raise ModelError(f"ota {name}: no dominant pole in the swept band") from None
        figures[f"ota_gain_{name}"] = low
        figures[f"gbw_{name}_hz"] = low * pole
    frequency, loop, output = loop_run(folder, "ota_2")
    crossings = unity_crossings(frequency, loop)
    if not crossings:
        raise ModelError("calibration loop with the source resistance never crosses unity")
    figures["fu_cal_hz"] = crossings[0][0]
    figures["zout"] = (frequency, np.abs(output))
    return figures


def mismatch_offsets(folder, count=INSTANCES):
    plot = raw.load(folder / "mismatch.raw")
    if plot.points != 2:
        raise ModelError(f"mismatch sweep has {plot.points} points, not 2")
    output = np.array([plot.vector(f"v(outp{k})") - plot.vector(f"v(outn{k})") for k in range(1, count + 1)])
    ground = np.array([plot.vector(f"v(xdut{k}.xopen.vgp)") - plot.vector(f"v(xdut{k}.xopen.vgn)")
                       for k in range(1, count + 1)])
    # columns: calibration, receive
    return output * 1e3, ground * 1e3


def latch_trips(values, vdd, count=INSTANCES, span=LATCH_SPAN_V):
    (split,) = spice.finite("latch", values, ["split_min_mv"])
    if split < 1e3 * vdd / 2:
        raise ModelError(f"strongarm outputs only {split:.1f} mV apart at a read, under half the supply")
    trips = np.array(spice.finite("latch", values, [f"trip_{k}_mv" for k in range(1, count + 1)]))
    edge = 1e3 * span * (1 - 2.0 ** -(LATCH_STEPS - 1))
    outside = np.nonzero(np.abs(trips) >= edge)[0]
    if len(outside):
        raise ModelError(f"latch trip points at the search range's end ({1e3 * span:.1f} mV): instances "
                         + ", ".join(str(k + 1) for k in outside))
    return trips


def integration_time(folder, vdd):
    plot = raw.load(folder / "latch_last.raw", "tran")
    time = plot.scale
    strobe = plot.vector("v(stb1)")
    common = (plot.vector("v(xcmp1.outa)") + plot.vector("v(xcmp1.outb)")) / 2
    rise = np.nonzero((strobe[:-1] < vdd / 2) & (strobe[1:] >= vdd / 2))[0]
    fall = np.nonzero((common[:-1] > vdd / 2) & (common[1:] <= vdd / 2))[0]
    if len(rise) == 0 or len(fall) == 0:
        raise ModelError("latch record holds no strobe edge or no fall of the outputs")
    t_rise = np.interp(vdd / 2, strobe[rise[0]:rise[0] + 2], time[rise[0]:rise[0] + 2])
    t_fall = np.interp(-vdd / 2, -common[fall[0]:fall[0] + 2], time[fall[0]:fall[0] + 2])
    if t_fall <= t_rise:
        raise ModelError("latch outputs fell before the strobe")
    return t_fall - t_rise


def switch_table(folder):
    path = folder / "quad_g.txt"
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] < 2:
        raise ModelError(f"{path}: not a two-column table")
    return table[:, 0], table[:, 1]


def gate_waveforms(folder):
    path = folder / "lo_gates.txt"
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] < 4 or np.any(table[:, 0] != table[:, 2]):
        raise ModelError(f"{path}: not two gate waveforms on one time base")
    return table[:, 0], table[:, 1], table[:, 3]
