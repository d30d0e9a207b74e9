import sys

import numpy as np

from meas import cli, raw
from meas.signals import MeasureError, crossings, sample

CLOCK = "v(tclk)"
STROBE = "v(tstrobe)"
DELAYED = "v(tclk_dly)"
LATCH = "v(tcmp)"
INPUTS = ("v(tinp)", "v(tinn)")
MATCH = 0.05


def first_after(times, start, stop):
    inside = times[(times > start) & (times < stop)]
    return float(inside[0]) if len(inside) else None


def clock_delays(time, clock, output, level, name):
    edges = crossings(time, clock, level, rising=True)
    if len(edges) == 0:
        raise MeasureError("the clock never rises")
    falls = crossings(time, clock, level, rising=False)
    arrivals = crossings(time, output, level, rising=True)
    delays = []
    for index, edge in enumerate(edges):
        stop = edges[index + 1] if index + 1 < len(edges) else time[-1]
        arrival = first_after(arrivals, edge, stop)
        if arrival is None:
            raise MeasureError(f"{name} does not rise after the clock edge at {edge * 1e9:.4g} ns")
        fall = first_after(falls, edge, stop)
        if fall is not None and fall < arrival:
            raise MeasureError(f"{name} rises only after the clock falls again, at {arrival * 1e9:.4g} ns")
        delays.append(arrival - edge)
    return np.array(delays)


def latch_delays(time, strobe, output, differential, level, inputs):
    edges = crossings(time, strobe, level, rising=True)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} strobe edges, the first only sets the latch and one more is needed")
    falls = crossings(time, strobe, level, rising=False)
    rises = crossings(time, output, level, rising=True)
    drops = crossings(time, output, level, rising=False)
    found = {name: {True: [], False: []} for name in inputs}

    # the first decision leaves the operating point and is not timed
    for edge in edges[1:]:
        stop = first_after(falls, edge, time[-1]) or time[-1]
        drive = sample(time, differential, edge)
        magnitude = abs(drive)
        names = [name for name, size in inputs.items() if abs(magnitude - size) <= MATCH * size]
        if len(names) != 1:
            raise MeasureError(f"input of {drive * 1e6:.4g} uV at {edge * 1e9:.4g} ns matches no input level")
        positive = drive > 0
        before = sample(time, output, edge)
        if (before > level) == positive:
            raise MeasureError(f"the latch already holds the decision due at {edge * 1e9:.4g} ns")
        arrival = first_after(rises if positive else drops, edge, stop)
        if arrival is None:
            raise MeasureError(f"no decision on {drive * 1e6:.4g} uV between {edge * 1e9:.4g} and {stop * 1e9:.4g} ns")
        found[names[0]][positive].append(arrival - edge)

    delays = {}
    for name, sides in found.items():
        for positive, values in sides.items():
            if not values:
                side = "positive" if positive else "negative"
                raise MeasureError(f"no {side} decision on the {name} input")
        delays[name] = max(max(values) for values in sides.values())
    return delays


def timing(plot, inputs):
    time = plot.scale
    vdd = float(plot.vector("v(vdd)")[-1])
    if vdd <= 0:
        raise MeasureError(f"supply ends at {vdd:.4g} V")
    level = vdd / 2
    clock = plot.vector(CLOCK)
    strobe = clock_delays(time, clock, plot.vector(STROBE), level, "the strobe")
    delayed = clock_delays(time, clock, plot.vector(DELAYED), level, "the delayed clock")
    differential = plot.vector(INPUTS[0]) - plot.vector(INPUTS[1])
    latch = latch_delays(time, plot.vector(STROBE), plot.vector(LATCH), differential, level, inputs)

    figures = [("strobe_ns", strobe.max() * 1e9), ("clk_dly_ns", delayed.max() * 1e9),
               ("clk_dly_min_ns", delayed.min() * 1e9)]
    figures += [(f"latch_{name}_ns", value * 1e9) for name, value in latch.items()]
    smallest = min(inputs, key=inputs.get)
    figures.append(("cmp_lead_ns", (delayed.min() - strobe.max() - latch[smallest]) * 1e9))
    return figures


def input_levels(texts):
    levels = {}
    for text in texts:
        name, equals, value = text.partition("=")
        try:
            size = float(value)
        except ValueError:
            raise MeasureError(f"input level '{text}' is not NAME=VOLTS") from None
        if not equals or not name or size <= 0 or name in levels:
            raise MeasureError(f"input level '{text}' is not NAME=VOLTS")
        levels[name] = size
    if not levels:
        raise MeasureError("no input level given")
    return levels


def main(argv=None):
    parser = cli.parser("meas.timing", "clk_buf delays and the latch's clock to output")
    parser.add_argument("--file", default="timing.raw")
    parser.add_argument("--input", action="append", default=[],
                        help="NAME=VOLTS, a differential input level of the deck, printed as latch_NAME_ns")
    args = parser.parse_args(argv)

    def measure():
        inputs = input_levels(args.input)
        plot = raw.load(cli.folder(args) / args.file)
        return timing(plot, inputs), []

    return cli.run("meas.timing", measure)


if __name__ == "__main__":
    sys.exit(main())
