import sys

import numpy as np

from meas import cli, raw
from meas.calibrate import BITS, code_changes, signed_code, supply
from meas.signals import MeasureError, edge_time, moving_average

MSB = 32
STROBE_AFTER = 40e-9
SETTLED_AFTER = 160e-9
# late readings that move by less than twice this leave no tail to extrapolate
SCATTER = 0.1e-3
READINGS = 10
TAUS = np.geomspace(5e-9, 400e-9, 200)
FILES = ("step_0.raw", "step_1.raw")


def code_at(plot, time, instant, threshold):
    return int(signed_code([np.interp(instant, time, plot.vector(f"v({bit})")) for bit in BITS], threshold))


def settled_levels(records):
    # both signs' tails run through the same tracking path, so they are fitted together as
    # a_i + b_i exp(-t / tau) with one tau on a grid, a_i and b_i by least squares; a tail slower
    # than the grid's end can't be told from a drift
    records = [(np.asarray(times), np.asarray(readings)) for times, readings in records]
    if all(np.ptp(readings) < 2 * SCATTER for _, readings in records):
        return [float(np.mean(readings[len(readings) // 2:])) for _, readings in records]

    def fit(tau):
        residual, levels = 0.0, []
        for times, readings in records:
            basis = np.vstack([np.ones_like(times), np.exp(-(times - times[0]) / tau)]).T
            coefficients = np.linalg.lstsq(basis, readings, rcond=None)[0]
            residual += float(np.sum((basis @ coefficients - readings) ** 2))
            levels.append(float(coefficients[0]))
        return residual, tau, levels

    best = min(fit(tau) for tau in TAUS)
    if best[1] < TAUS[-1]:
        ratio = TAUS[1] / TAUS[0]
        best = min(fit(tau) for tau in np.geomspace(best[1] / ratio, best[1] * ratio, 41))
    flat = sum(float(np.sum((readings - np.mean(readings)) ** 2)) for _, readings in records)
    if best[1] >= TAUS[-1] and flat < 2 * best[0]:
        # no trend explains half the scatter, so the readings are the simulator's noise about a level
        return [float(np.mean(readings[len(readings) // 2:])) for _, readings in records]
    if best[1] >= TAUS[-1]:
        moved = max(np.ptp(readings) for _, readings in records)
        raise MeasureError(f"the output is not settling after the step: it moved {moved * 1e3:.3f} mV over the "
                           f"last {(records[0][0][-1] - records[0][0][0]) * 1e9:.0f} ns with no tail shorter "
                           f"than {TAUS[-1] * 1e9:.0f} ns")
    return best[2]


def measure_step(plot, lo_hz, vdd=None, strobe=STROBE_AFTER, settled=SETTLED_AFTER):
    period = 1 / lo_hz
    time = plot.scale
    differential = plot.vector("v(outp)") - plot.vector("v(outn)")
    threshold = supply(plot, vdd) / 2
    if not 0 < strobe < settled:
        raise MeasureError(f"strobe at {strobe * 1e9:.4g} ns must fall between the step and the settled "
                           f"reading at {settled * 1e9:.4g} ns")

    step = edge_time(time, plot.vector("v(m5)"), threshold, rising=True)
    if step + settled > time[-1]:
        raise MeasureError(f"{plot.source}: run ends {(time[-1] - step) * 1e9:.1f} ns after the step, "
                           f"{settled * 1e9:.0f} ns are needed")

    # the record holds one step from code 0 to the MSB of the sign, which is set a strobe time or more before
    if code_at(plot, time, step - period, threshold) != 0:
        raise MeasureError(f"{plot.source}: the step does not start from code 0")
    changes = [x for x in code_changes(plot, time, threshold, step - strobe) if x <= step + settled]
    if len(changes) != 1:
        raise MeasureError(f"{plot.source}: {len(changes)} code changes from {strobe * 1e9:.0f} ns before the step "
                           "to the settled reading, only the MSB may switch")
    code = code_at(plot, time, step + settled, threshold)
    if abs(code) != MSB:
        raise MeasureError(f"{plot.source}: code {code} after the step, not +-{MSB}")
    direction = 1 if code > 0 else -1

    # the tail is read after the fast loop has settled, over the last three quarters of the window
    late = list(np.linspace(step + strobe + (settled - strobe) / 4, step + settled, READINGS))
    before, at_strobe, *tail = moving_average(time, differential, period, [step, step + strobe, *late])
    return {"code": code, "direction": direction, "before": before, "at_strobe": at_strobe,
            "late": late, "tail": tail, "source": plot.source}


def finish(step, final):
    swing = final - step["before"]
    if swing * step["direction"] <= 0:
        raise MeasureError(f"{step['source']}: code {step['code']} moves the output by {swing * 1e3:.1f} mV, "
                           "the step's polarity is swapped")

    # the error counts positive past the settled level and negative short of it
    error = (step["at_strobe"] - final) * step["direction"]
    return {"code": step["code"], "step": abs(swing), "error": error}


def main(argv=None):
    parser = cli.parser("meas.step", "MSB step of the trim DAC in each sign and its error at the strobe")
    parser.add_argument("--lo-hz", type=float, default=cli.LO_HZ)
    cli.add_vdd(parser)
    parser.add_argument("--files", nargs=2, default=FILES, help="the two step records, one for each sign")
    parser.add_argument("--strobe-ns", type=float, default=STROBE_AFTER * 1e9,
                        help="strobe instant after the step (default 40)")
    parser.add_argument("--settled-ns", type=float, default=SETTLED_AFTER * 1e9,
                        help="instant after the step at which the settled level is read (default 160)")
    args = parser.parse_args(argv)

    def measure():
        vdd = cli.vdd(args)
        folder = cli.folder(args)
        steps = [measure_step(raw.load(folder / name), args.lo_hz, vdd, args.strobe_ns * 1e-9, args.settled_ns * 1e-9)
                 for name in args.files]
        if steps[0]["code"] == steps[1]["code"]:
            raise MeasureError(f"both records step to code {steps[0]['code']}, one of each sign is needed")
        finals = settled_levels([(step["late"], step["tail"]) for step in steps])
        steps = [finish(step, final) for step, final in zip(steps, finals)]

        # positive step first
        steps.sort(key=lambda step: -step["code"])
        figures = [("msb_step_mv", step["step"] * 1e3) for step in steps]
        figures += [("trial_error_mv", abs(step["error"]) * 1e3) for step in steps]
        figures += [("trial_error_sign", 1.0 if step["error"] >= 0 else -1.0) for step in steps]
        remarks = [f"code {step['code']:+d}: step {step['step'] * 1e3:.2f} mV, "
                   f"error at the strobe {step['error'] * 1e3:+.3f} mV" for step in steps]
        return figures, remarks

    return cli.run("meas.step", measure)


if __name__ == "__main__":
    sys.exit(main())
