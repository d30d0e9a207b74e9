import math
import sys

import numpy as np

from meas import cli, raw
from meas.signals import MeasureError, fall_3db

HD3_LIMIT_DBC = -45.0
POINTS = 1024
STEPS = 400
FLAT = 0.01


def differential(plot):
    return plot.vector("v(outp)") - plot.vector("v(outn)")


def static_hd3(current, output, amplitude):
    angles = 2 * math.pi * np.arange(POINTS) / POINTS
    wave = np.interp(amplitude * np.sin(angles), current, output)
    spectrum = np.abs(np.fft.rfft(wave)) * 2 / POINTS
    if spectrum[1] <= 0:
        raise MeasureError(f"no output at {amplitude * 1e6:.4g} uA")
    return 20 * math.log10(max(spectrum[3], 1e-300) / spectrum[1]), spectrum[1]


def largest_swing(current, output, limit_dbc=HD3_LIMIT_DBC):
    current = np.asarray(current, dtype=float)
    output = np.asarray(output, dtype=float)
    if current.ndim != 1 or current.shape != output.shape or len(current) < 8:
        raise MeasureError("static transfer needs matching current and output vectors of 8 points or more")
    if np.any(np.diff(current) <= 0):
        raise MeasureError("swept current is not rising")
    reach = min(-current[0], current[-1])
    if reach <= 0:
        raise MeasureError("sweep does not span zero")

    # the channel inverts: current into vgp lowers outp
    slope = np.interp(0.0, current[1:-1], np.gradient(output, current)[1:-1])
    if slope >= 0:
        raise MeasureError(f"transimpedance reads {slope:.4g} ohm at zero, the output polarity is swapped")

    amplitudes = reach * np.arange(1, STEPS + 1) / STEPS
    previous = None
    for amplitude in amplitudes:
        hd3, fundamental = static_hd3(current, output, amplitude)
        if hd3 >= limit_dbc:
            if previous is None:
                raise MeasureError(f"HD3 is {hd3:.1f} dBc at the smallest amplitude already")
            low_hd3, low_fundamental = previous
            fraction = (limit_dbc - low_hd3) / (hd3 - low_hd3)
            return 2 * (low_fundamental + fraction * (fundamental - low_fundamental)), -slope
        previous = (hd3, fundamental)
    raise MeasureError(f"HD3 stays under {limit_dbc:g} dBc up to {reach * 1e6:.4g} uA, widen the sweep")


def bandwidth(frequency, response):
    frequency = np.asarray(frequency, dtype=float).real
    magnitude = np.abs(np.asarray(response))
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency sweep needs three or more rising points")
    if abs(magnitude[1] / magnitude[0] - 1) > FLAT:
        raise MeasureError(f"response not flat at {frequency[0]:.4g} Hz, start the sweep lower")
    return magnitude[0], fall_3db(frequency, magnitude)


def output_impedance(frequency, response, at):
    frequency = np.asarray(frequency, dtype=float).real
    match = np.nonzero(np.isclose(frequency, at, rtol=1e-6))[0]
    if len(match) == 0:
        raise MeasureError(f"no point at {at:.4g} Hz")
    return abs(np.asarray(response)[match[0]])


def main(argv=None):
    parser = cli.parser("meas.baseband", "transimpedance, bandwidth, output impedance and largest swing in receive")
    parser.add_argument("--hd3-dbc", type=float, default=HD3_LIMIT_DBC, help="HD3 that sets the largest swing")
    parser.add_argument("--zout-hz", type=float, default=1e6)
    args = parser.parse_args(argv)

    def measure():
        folder = cli.folder(args)
        static = raw.load(folder / "baseband_dc.raw")
        swing, transimpedance = largest_swing(static.scale, differential(static), args.hd3_dbc)
        sweep = raw.load(folder / "baseband_zt.raw")
        low_frequency, corner = bandwidth(sweep.scale, differential(sweep))
        test = raw.load(folder / "baseband_zout.raw")
        remark = f"static transimpedance at zero {transimpedance:.5g} ohm"
        return [
            ("zt_kohm", low_frequency * 1e-3),
            ("bw_mhz", corner * 1e-6),
            ("zout_ohm", output_impedance(test.scale, differential(test), args.zout_hz)),
            ("swing_mvpp", swing * 1e3),
        ], [remark]

    return cli.run("meas.baseband", measure)


if __name__ == "__main__":
    sys.exit(main())
