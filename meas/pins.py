import math
import sys

import numpy as np

from meas import cli, raw
from meas.signals import MeasureError, integral

RF_PHASES = (0, 90)
LO_PINS = ("lop", "lon")
CLK_STATES = ((1, "clk"), (0, "clk_stopped"))
CLK_HZ = 20e6


def phasor(t, v, frequency, t_stop, periods):
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise MeasureError(f"bad Fourier window of {periods} periods at {frequency:.4g} Hz")
    span = periods / frequency
    omega = 2 * math.pi * frequency
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    real = integral(t, v * np.cos(omega * t), t_stop - span, t_stop)
    imaginary = integral(t, v * np.sin(omega * t), t_stop - span, t_stop)
    return 2 * complex(real, -imaginary) / span


def source_current(plot, source, pin, ohms):
    return (plot.vector(f"v({source})") - plot.vector(f"v({pin})")) / ohms


def direct_impedance(voltages, currents):
    # a tone at the lo frequency gives V = Z I + Z_image conj(I); two phases solve for both
    (first, second), (v_first, v_second) = currents, voltages
    matrix = np.array([[first, np.conj(first)], [second, np.conj(second)]])
    if abs(np.linalg.det(matrix)) < 1e-6 * abs(first) * abs(second):
        raise MeasureError("the two rf phases give the same current, so the image term cannot be separated")
    direct, image = np.linalg.solve(matrix, np.array([v_first, v_second]))
    if direct.real <= 0:
        raise MeasureError(f"input resistance reads {direct.real:.4g} ohm, the current must flow into the pins")
    return complex(direct), complex(image)


def rf_impedance(plots, frequency, periods, ohms):
    voltages, currents = [], []
    for plot in plots:
        t = plot.scale
        differential = plot.vector("v(rfp)") - plot.vector("v(rfn)")
        current = (source_current(plot, "rfsp", "rfp", ohms) - source_current(plot, "rfsn", "rfn", ohms)) / 2
        voltages.append(phasor(t, differential, frequency, t[-1], periods))
        currents.append(phasor(t, current, frequency, t[-1], periods))
    return direct_impedance(voltages, currents)


def pin_load(t, source, pin, ohms, frequency, periods):
    t = np.asarray(t, dtype=float)
    current = (np.asarray(source) - np.asarray(pin)) / ohms
    voltage = phasor(t, pin, frequency, t[-1], periods)
    if abs(voltage) <= 0:
        raise MeasureError("no drive at the pin")
    admittance = phasor(t, current, frequency, t[-1], periods) / voltage
    capacitance = admittance.imag / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise MeasureError(f"pin reads {capacitance * 1e15:.4g} fF, not a capacitive load")

    # charge drawn from the driver in each period, the positive part of its current
    span = periods / frequency
    charge = integral(t, np.maximum(current, 0), t[-1] - span, t[-1]) / periods
    return capacitance, charge


def measure_rf(folder, lo_hz, periods, rf_ohms, lo_ohms):
    plots = [raw.load(folder / f"rf_pins_{phase}.raw") for phase in RF_PHASES]
    direct, image = rf_impedance(plots, lo_hz, periods, rf_ohms)
    figures = [
        ("zin_r_ohm", direct.real),
        ("zin_x_ohm", direct.imag),
        ("zin_mag_ohm", abs(direct)),
        ("zin_deg", math.degrees(math.atan2(direct.imag, direct.real))),
        ("zin_image_ohm", abs(image)),
    ]
    plot = plots[0]
    for pin in LO_PINS:
        capacitance, charge = pin_load(plot.scale, plot.vector(f"v({pin}s)"), plot.vector(f"v({pin})"),
                                       lo_ohms, lo_hz, periods)
        figures += [(f"{pin}_c_ff", capacitance * 1e15), (f"{pin}_q_fc", charge * 1e15)]
    return figures


def measure_clk(folder, clock_hz, ohms):
    figures = []
    for state, name in CLK_STATES:
        plot = raw.load(folder / f"clk_pin_{state}.raw")
        capacitance, charge = pin_load(plot.scale, plot.vector("v(clks)"), plot.vector("v(clk)"), ohms, clock_hz, 1)
        figures += [(f"{name}_c_ff", capacitance * 1e15), (f"{name}_q_fc", charge * 1e15)]
    return figures


def main(argv=None):
    parser = cli.parser("meas.pins", "input impedance at rfp and rfn, and the load of the lo and clock pins")
    parser.add_argument("kind", choices=("rf", "clk"))
    parser.add_argument("--lo-hz", type=float, default=cli.LO_HZ)
    parser.add_argument("--clk-hz", type=float, default=CLK_HZ)
    parser.add_argument("--periods", type=int, default=40, help="whole LO periods at the end of each rf run")
    parser.add_argument("--rf-ohms", type=float, default=100.0, help="source resistor of each rf pin")
    parser.add_argument("--drive-ohms", type=float, default=50.0, help="source resistor of each lo and clock pin")
    args = parser.parse_args(argv)

    def measure():
        folder = cli.folder(args)
        if args.kind == "rf":
            return measure_rf(folder, args.lo_hz, args.periods, args.rf_ohms, args.drive_ohms), []
        return measure_clk(folder, args.clk_hz, args.drive_ohms), []

    return cli.run("meas.pins", measure)


if __name__ == "__main__":
    sys.exit(main())
