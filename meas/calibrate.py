import sys

import numpy as np

from meas import cli, raw
from meas.signals import MeasureError, crossings, edge_time, mean_over_periods, moving_average, step_tau

BITS = ("sign", "m5", "m4", "m3", "m2", "m1", "m0")
WINDOW_PERIODS = 40
BEFORE_TRIAL = 2e-9
SETTLED_AFTER = 500e-9
MIN_STEP = 50e-3
DRIFT_WINDOW = 2.7e3 * 39e-12
DRIFT_LIMIT = 1e-3
DRIFT_POINTS = 1001


def supply(plot, fallback):
    if plot.has("v(vdd)"):
        return float(plot.vector("v(vdd)")[-1])
    if fallback is not None:
        return fallback
    raise MeasureError("v(vdd) not saved, give --vdd")


def signed_code(levels, threshold):
    sign, *magnitude = (np.asarray(level) > threshold for level in levels)
    value = sum(bit.astype(int) << (5 - k) for k, bit in enumerate(magnitude))
    return np.where(sign, -value, value)


def code_trace(plot, threshold):
    return signed_code([plot.vector(f"v({bit})") for bit in BITS], threshold)


def code_changes(plot, time, threshold, after):
    changes = []
    for bit in BITS:
        vector = plot.vector(f"v({bit})")
        for rising in (True, False):
            changes += [x for x in crossings(time, vector, threshold, rising) if x > after]
    return sorted(changes)


def msb_step(plot, time, release, threshold, period):
    start = edge_time(time, plot.vector("v(m5)"), threshold, rising=True, after=release)

    # bits switched by the same clock edge cross within a few bridge edges, so a change closer than
    # two LO periods to the MSB edge belongs to that edge
    changes = code_changes(plot, time, threshold, start + 2 * period)
    if not changes:
        raise MeasureError("no code change after the MSB trial")
    return start, changes[0]


def first_trial(plot, time, release, threshold):
    changes = code_changes(plot, time, threshold, release)
    if not changes:
        raise MeasureError("no code change after the release")
    return changes[0]


def wrong_polarity_time(plot, time, release, threshold):
    negative = plot.vector("v(sign)")[-1] > threshold

    # the code is constant between two successive bit crossings, so it is read at each midpoint
    instants = np.unique([release, *code_changes(plot, time, threshold, release), time[-1]])
    middles = 0.5 * (instants[1:] + instants[:-1])
    code = signed_code([np.interp(middles, time, plot.vector(f"v({bit})")) for bit in BITS], threshold)
    wrong = code > 0 if negative else code < 0
    return float(np.sum(np.diff(instants)[wrong]))


def drift(time, differential, period, window):
    if window <= 0:
        raise MeasureError("drift window must be positive")
    stop = time[-1]
    if stop - window - period < time[0]:
        raise MeasureError(f"run of {(stop - time[0]) * 1e9:.1f} ns is shorter than the "
                           f"{window * 1e9:.1f} ns drift window")
    instants = np.linspace(stop - window, stop, DRIFT_POINTS)
    return float(np.ptp(moving_average(time, differential, period, instants)))


def output_common_mode(plot, lo_hz, periods=WINDOW_PERIODS):
    time = plot.scale
    if plot.has("v(cal)") and plot.vector("v(cal)")[-1] > supply(plot, None) / 2:
        raise MeasureError("the run ends in calibration mode, not in receive")
    level = (plot.vector("v(outp)") + plot.vector("v(outn)")) / 2
    return mean_over_periods(time, level, time[-1], 1 / lo_hz, periods)


def measure_run(plot, lo_hz, vdd=None, drift_window=DRIFT_WINDOW):
    period = 1 / lo_hz
    time = plot.scale
    differential = plot.vector("v(outp)") - plot.vector("v(outn)")
    vdd = supply(plot, vdd)
    threshold = vdd / 2

    release = edge_time(time, plot.vector("v(rst_n)"), threshold, rising=True)
    done = edge_time(time, plot.vector("v(done)"), threshold, rising=True, after=release)
    if release + SETTLED_AFTER > time[-1]:
        raise MeasureError(f"run ends {(time[-1] - release) * 1e9:.1f} ns after release, "
                           f"{SETTLED_AFTER * 1e9:.0f} ns are needed")
    moved = drift(time, differential, period, drift_window)
    if moved > DRIFT_LIMIT:
        raise MeasureError(f"output moves {moved * 1e3:.2f} mV over the last {drift_window * 1e9:.1f} ns, "
                           f"more than {DRIFT_LIMIT * 1e3:.0f} mV: the residual is not settled")

    before = first_trial(plot, time, release, threshold) - BEFORE_TRIAL
    settled = mean_over_periods(time, differential, release + SETTLED_AFTER, period, WINDOW_PERIODS)

    # a lone maximum would pass a supply current of the wrong sign
    supply_current = -mean_over_periods(time, plot.vector("i(vdd)"), time[-1], period, WINDOW_PERIODS)
    if supply_current <= 0:
        raise MeasureError(f"supply current reads {supply_current * 1e3:.3g} mA, i(vdd) must flow out of vdd")
    figures = [
        ("before_mv", mean_over_periods(time, differential, before, period, WINDOW_PERIODS) * 1e3),
        ("residual_mv", mean_over_periods(time, differential, time[-1], period, WINDOW_PERIODS) * 1e3),
        ("settled_mv", abs(settled) * 1e3),
        ("settled_sign", 1.0 if settled >= 0 else -1.0),
        ("cal_ns", (done - release) * 1e9),
        ("idd_ma", supply_current * 1e3),
        ("code", float(signed_code([plot.vector(f"v({bit})")[-1] for bit in BITS], threshold))),
        ("wrong_polarity_ns", wrong_polarity_time(plot, time, release, threshold) * 1e9),
    ]
    if plot.has("v(cal)"):
        fall = edge_time(time, plot.vector("v(cal)"), threshold, rising=False, after=release)
        figures.append(("catchup_ns", (fall - done) * 1e9))

    remarks = [f"output moves {moved * 1e3:.3f} mV over the last {drift_window * 1e9:.1f} ns"]
    start, end = msb_step(plot, time, release, threshold, period)
    levels = moving_average(time, differential, period, [start, end])
    step = abs(levels[1] - levels[0])
    if step > MIN_STEP:
        figures.append(("tau_ns", step_tau(time, differential, start, end, period) * 1e9))
    else:
        remarks.append(f"no tau_ns, the MSB step is {step * 1e3:.1f} mV, under {MIN_STEP * 1e3:.0f} mV")
    return figures, remarks, {"release": release, "done": done, "threshold": threshold}


def plot_png(path, plot, marks, period, note=None):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        raise MeasureError("matplotlib is not installed, no PNG written")

    time = plot.scale * 1e9
    differential = (plot.vector("v(outp)") - plot.vector("v(outn)")) * 1e3
    code = code_trace(plot, marks["threshold"])
    done = plot.vector("v(done)") > marks["threshold"]

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=(2, 1))
    instants = np.linspace(plot.scale[0] + period, plot.scale[-1], 4000)
    average = moving_average(plot.scale, differential, period, instants)

    # the lo ripple is about a millivolt on a 300 mv scale, so the raw trace is drawn faint over the
    # average and again in an inset of the last ten lo periods, where it can be told apart
    upper.plot(instants * 1e9, average, color="tab:blue", linewidth=1.2, label="LO-period average")
    upper.plot(time, differential, color="tab:orange", alpha=0.5, linewidth=0.4, label="outp - outn, raw")
    upper.legend(loc="lower left", fontsize="small")
    inset = upper.inset_axes((0.56, 0.1, 0.4, 0.38))
    start = plot.scale[-1] - 10 * period
    shown = plot.scale >= start
    inset_instants = np.linspace(start, plot.scale[-1], 400)
    inset.plot(inset_instants * 1e9, moving_average(plot.scale, differential, period, inset_instants),
               color="tab:blue", linewidth=1.2)
    inset.plot(time[shown], differential[shown], color="tab:orange", alpha=0.7, linewidth=0.6)
    inset.set_title("last ten LO periods (mV against ns)", fontsize="x-small")
    inset.tick_params(labelsize="x-small")
    upper.axhline(0, color="gray", linewidth=0.5)
    release = marks["release"] * 1e9
    for axis in (upper, lower):
        axis.axvline(release, color="gray", linestyle="--", linewidth=0.8)
    upper.annotate("rst_n released", (release, 0.5), xycoords=("data", "axes fraction"), xytext=(4, 0),
                   textcoords="offset points", fontsize="small", color="gray", rotation=90, va="center")
    upper.set_ylabel("outp - outn (mV)")
    lower.step(time, code, where="post", label="code")
    lower.set_ylabel("code")
    done_axis = lower.twinx()
    done_axis.plot(time, done, color="tab:red", linewidth=0.8, label="done")
    done_axis.set_ylim(-0.1, 1.1)
    done_axis.set_yticks([0, 1])
    done_axis.set_ylabel("done")
    lower.set_xlabel("time (ns)")
    if note:
        figure.text(0.99, 0.005, note, ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.02, 1, 1) if note else None)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def main(argv=None):
    parser = cli.parser("meas.calibrate", "offset, calibration time, supply current and code of a calibrate run")
    parser.add_argument("--lo-hz", type=float, default=cli.LO_HZ)
    cli.add_vdd(parser)
    parser.add_argument("--file", default="calibrate.raw")
    parser.add_argument("--png", help="write a PNG of the transient")
    parser.add_argument("--drift-ns", type=float, default=DRIFT_WINDOW * 1e9,
                        help="window at the end of the run in which the output may move 1 mV at most (default R_F C_F)")
    args = parser.parse_args(argv)

    def measure():
        vdd = cli.vdd(args)
        plot = raw.load(cli.folder(args) / args.file)
        figures, remarks, marks = measure_run(plot, args.lo_hz, vdd, args.drift_ns * 1e-9)
        if args.png:
            plot_png(args.png, plot, marks, 1 / args.lo_hz)
        return figures, remarks

    return cli.run("meas.calibrate", measure)


if __name__ == "__main__":
    sys.exit(main())
