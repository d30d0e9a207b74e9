import sys

import numpy as np

from meas import cli, raw
from meas.signals import MeasureError, integral, worst_max, worst_min

SIGN_LIMIT_DEG = 135.0
SETTLED_SPREAD = 0.02


class Unsettled(MeasureError):
    pass


def _loop_phase(frequency, loop_gain):
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or len(frequency) < 2:
        raise MeasureError("loop gain and frequency differ in shape or hold under two points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("loop-gain frequencies are not positive and increasing")
    if not np.all(np.isfinite(loop_gain)) or np.any(loop_gain == 0):
        raise MeasureError("loop gain holds zero or non-finite points")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)

    # a loop gain near 180 deg at the lowest frequency is a positive-feedback sign, or the other convention
    if abs(phase[0]) > SIGN_LIMIT_DEG:
        raise MeasureError(f"loop gain phase is {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, "
                           "not a negative-feedback loop in the 1 + T convention")
    return frequency, 20 * np.log10(np.abs(loop_gain)), phase


def unity_crossings(frequency, loop_gain):
    frequency, magnitude, phase = _loop_phase(frequency, loop_gain)
    above = magnitude >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    log_frequency = np.log10(frequency)
    result = []
    for i in index:
        fraction = magnitude[i] / (magnitude[i] - magnitude[i + 1])
        crossing = log_frequency[i] + fraction * (log_frequency[i + 1] - log_frequency[i])
        margin = 180.0 + phase[i] + fraction * (phase[i + 1] - phase[i])
        result.append((float(10 ** crossing), float(margin)))
    return result


def phase_margin(frequency, loop_gain):
    crossings = unity_crossings(frequency, loop_gain)
    if not crossings:
        raise MeasureError("|T| never crosses 1 in the swept band")
    return worst_min(margin for _, margin in crossings)


def dc_gain_db(frequency, loop_gain):
    frequency, magnitude, _ = _loop_phase(frequency, loop_gain)
    return float(magnitude[0])


def tian_loop_gain(v_forward, v_return, i_probe, i_injected=1.0):
    # after Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability" (IEEE Circuits
    # and Devices Magazine, 2001), which builds on Middlebrook, "Measurement of loop gain in feedback systems".
    # the probe is "vprobe forward return 0" in series with the loop plus a current source into the return
    # node. voltage run (vprobe ac 1) gives Tv = -v_return / v_forward, current run (source ac 1, vprobe
    # ac 0) gives i_f = -i(vprobe) and Ti = (i_injected - i_f) / i_f, and T = (Tv Ti - 1) / (Tv + Ti + 2).
    # T is the return ratio, so the closed loop goes as 1 / (1 + T) and T(0) > 0 for negative feedback
    v_forward = np.asarray(v_forward, dtype=complex)
    v_return = np.asarray(v_return, dtype=complex)
    i_forward = -np.asarray(i_probe, dtype=complex)
    if np.any(v_forward == 0) or np.any(i_forward == 0):
        raise MeasureError("probe reads zero, check the injection sources")
    t_voltage = -v_return / v_forward
    t_current = (i_injected - i_forward) / i_forward
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def step_overshoot(time, value, step_time, final_window):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("step record has mismatched or unordered time points")
    if not np.all(np.isfinite(value)):
        raise MeasureError("step record holds non-finite points")
    if not (time[0] < step_time < time[-1] - final_window) or final_window <= 0:
        raise MeasureError(f"step at {step_time:.4g} s with a {final_window:.4g} s final window "
                           f"does not fit the run ({time[0]:.4g} to {time[-1]:.4g} s)")

    initial = float(np.interp(step_time, time, value))
    final = integral(time, value, time[-1] - final_window, time[-1]) / final_window
    size = final - initial
    if abs(size) <= 1e-9 * max(abs(initial), abs(final)):
        raise MeasureError("the step leaves the output where it was")

    # a record still moving at its end has no final value to judge the overshoot against
    tail = (value[time >= time[-1] - final_window] - initial) / size
    if np.ptp(tail) > SETTLED_SPREAD:
        raise Unsettled(f"not settled: the last {final_window * 1e9:.3g} ns move by "
                           f"{100 * np.ptp(tail):.3g} % of the step")
    response = (value[time >= step_time] - initial) / size
    return max(0.0, 100.0 * (float(np.max(response)) - 1.0))


def main(argv=None):
    parser = cli.parser("meas.loop", "phase margin by Tian's method from two AC runs per loop")
    parser.add_argument("loops", nargs="*", help="loop names; reads NAME_v.raw and NAME_i.raw, prints pm_NAME_deg; STEM:NAME reads STEM_v.raw and STEM_i.raw")
    parser.add_argument("--forward", default="fwd", help="node on the forward side of the probe")
    parser.add_argument("--return", dest="back", default="ret", help="node on the return side of the probe")
    parser.add_argument("--probe", default="vprobe", help="name of the series probe source")
    parser.add_argument("--worst", action="append", default=[], metavar="NAME=A,B",
                        help="also print pm_NAME_deg, the smaller margin of loops A and B")
    parser.add_argument("--dc", metavar="NAME",
                        help="also print dc_gain_db, |T| of loop NAME at its lowest frequency")
    parser.add_argument("--step", action="append", default=[], metavar="STEM:NAME",
                        help="also print NAME_overshoot_pct from the transient STEM.raw")
    parser.add_argument("--step-vector", default="cm", help="stepped vector of the --step runs")
    parser.add_argument("--step-ns", type=float, default=5.0, help="instant of the step")
    parser.add_argument("--final-ns", type=float, default=10.0, help="window at the end that sets the final value")
    parser.add_argument("--step-worst", metavar="NAME",
                        help="also print NAME_overshoot_pct, the largest of the --step runs")
    args = parser.parse_args(argv)

    def measure():
        if not args.loops and not args.step:
            raise MeasureError("no loop and no step run named")
        directory = cli.folder(args)
        figures = []
        margins = {}
        low_gains = {}
        for loop in args.loops:
            stem, _, name = loop.rpartition(":")
            stem = stem or name
            voltage_run = raw.load(directory / f"{stem}_v.raw", "ac")
            current_run = raw.load(directory / f"{stem}_i.raw", "ac")
            if voltage_run.points != current_run.points or np.any(voltage_run.scale != current_run.scale):
                raise MeasureError(f"{name}: the two runs have different frequencies")
            loop_gain = tian_loop_gain(
                voltage_run.vector(args.forward), voltage_run.vector(args.back),
                current_run.vector(f"i({args.probe})"),
            )
            crossings = unity_crossings(voltage_run.scale, loop_gain)
            low_gains[name] = dc_gain_db(voltage_run.scale, loop_gain)
            if not crossings:
                raise MeasureError(f"{name}: |T| never crosses 1 in the swept band")
            frequency, margin = min(crossings, key=lambda crossing: crossing[1])
            margins[name] = margin
            figures += [(f"pm_{name}_deg", margin), (f"fu_{name}_mhz", frequency / 1e6)]
        for rule in args.worst:
            name, equals, members = rule.partition("=")
            members = [member for member in members.split(",") if member]
            if not equals or not name or not members:
                raise MeasureError(f"--worst wants NAME=A,B, not '{rule}'")
            missing = [member for member in members if member not in margins]
            if missing:
                raise MeasureError(f"--worst {name}: no loop named {', '.join(missing)}")
            figures.append((f"pm_{name}_deg", worst_min(margins[member] for member in members)))
        if args.dc is not None:
            if args.dc not in low_gains:
                raise MeasureError(f"--dc: no loop named {args.dc}")
            figures.append(("dc_gain_db", low_gains[args.dc]))
        # An unsettled step prints no overshoot, so that its row fails for want of a value while the
        # margins of the same run still reach theirs.
        overshoots = []
        remarks = []
        for step in args.step:
            stem, _, name = step.rpartition(":")
            stem = stem or name
            run = raw.load(directory / f"{stem}.raw", "tran")
            try:
                overshoot = step_overshoot(run.scale, run.vector(args.step_vector),
                                           args.step_ns * 1e-9, args.final_ns * 1e-9)
            except Unsettled as error:
                remarks.append(f"{name}: {error}, no overshoot printed")
                overshoots.append(None)
                continue
            overshoots.append(overshoot)
            figures.append((f"{name}_overshoot_pct", overshoot))
        if args.step_worst is not None:
            if not overshoots:
                raise MeasureError("--step-worst without --step")
            if None in overshoots:
                remarks.append(f"{args.step_worst}: a step run did not settle, no worst overshoot printed")
            else:
                figures.append((f"{args.step_worst}_overshoot_pct", worst_max(overshoots)))
        return figures, remarks

    return cli.run("meas.loop", measure)


if __name__ == "__main__":
    sys.exit(main())
