import math
from dataclasses import dataclass

from datasheet import tables
from datasheet.values import CORNERS, DatasheetError
from meas import calibrate, raw
from meas.cli import LO_HZ
from meas.signals import MeasureError

BENCHES = ("rf_pins", "clk_pin", "baseband")


@dataclass
class Line:
    parameter: str
    conditions: str
    bench: str
    figures: tuple
    unit: str
    digits: int = 1


LINES = [
    Line("input impedance at rfp, rfn", "differential, 2.44 GHz, receive, LO running, magnitude", "rf_pins",
         ("zin_mag_ohm",), "ohm"),
    Line("input impedance at rfp, rfn", "the same, angle", "rf_pins", ("zin_deg",), "deg"),
    Line("input impedance at rfp, rfn", "the same, series resistance", "rf_pins", ("zin_r_ohm",), "ohm"),
    Line("input impedance at rfp, rfn", "the same, series capacitance", "rf_pins", ("zin_x_ohm",), "pF", 2),
    Line("image term at rfp, rfn", "a tone exactly at the LO frequency, magnitude", "rf_pins",
         ("zin_image_ohm",), "ohm"),
    Line("LO pin load", "lop and lon, the larger, fundamental", "rf_pins", ("lop_c_ff", "lon_c_ff"), "fF"),
    Line("LO pin charge per period", "lop and lon, the larger, drawn from the source", "rf_pins",
         ("lop_q_fc", "lon_q_fc"), "fC"),
    Line("clk pin load", "20 MHz, strobe running, fundamental", "clk_pin", ("clk_c_ff",), "fF"),
    Line("clk pin charge per period", "strobe running, drawn from the source", "clk_pin", ("clk_q_fc",), "fC"),
    Line("clk pin charge per period", "strobe stopped after done", "clk_pin", ("clk_stopped_q_fc",), "fC"),
    Line("transimpedance", "receive, differential, 10 kHz, channel filter load", "baseband", ("zt_kohm",), "kohm", 3),
    Line("receive bandwidth", "-3 dB of the transimpedance", "baseband", ("bw_mhz",), "MHz", 2),
    Line("output impedance", "receive, differential, 1 MHz, load removed", "baseband", ("zout_ohm",), "ohm", 2),
    Line("largest output swing", "differential, HD3 of the static transfer at {hd3} dBc", "baseband",
         ("swing_mvpp",), "mVpp", 0),
]


def series_capacitance(reactance, frequency=LO_HZ):
    if reactance >= 0:
        raise DatasheetError(f"input reactance is {reactance:.4g} ohm, not capacitive")
    return -1 / (2 * math.pi * frequency * reactance) * 1e12


def figure(runs, line, corner):
    # the larger pin stands for both
    value = max(runs.printed(line.bench, corner, name) for name in line.figures)
    if line.unit == "pF":
        return series_capacitance(value)
    return value


def common_mode(values, corner, periods=calibrate.WINDOW_PERIODS):
    path = values.folder("calibrate", corner) / "calibrate.raw"
    try:
        plot = raw.load(path)
        return calibrate.output_common_mode(plot, LO_HZ, periods)
    except (MeasureError, raw.RawError) as error:
        raise DatasheetError(f"{path}: output common mode: {error}") from None


def rows(runs, values, specs):
    hd3 = specs["hd3"]["max"]
    body = []
    for line in LINES:
        figures = {corner: figure(runs, line, corner) for corner in CORNERS}
        body.append([line.parameter, line.conditions.format(hd3=f"{hd3:g}"),
                     tables.cell(min(figures.values()), line.digits), tables.cell(figures["typ"], line.digits),
                     tables.cell(max(figures.values()), line.digits), line.unit, line.bench])
    levels = {corner: common_mode(values, corner) for corner in CORNERS}
    body.append(["output common mode", "receive after calibration, LO running", tables.cell(min(levels.values()), 3),
                 tables.cell(levels["typ"], 3), tables.cell(max(levels.values()), 3), "V", "calibrate"])
    return body


def table(runs, values, specs, label, signoff_label):
    lead = (f"The rf_pins, clk_pin and baseband rows come from ``make integration`` ({label}), extracted core, "
            f"and the output common mode from the calibrate runs of the {signoff_label}.")
    header = ["parameter", "conditions", "min", "typ", "max", "unit", "bench"]
    return [lead, ""] + tables.rst_table(header, rows(runs, values, specs), widths=[22, 34, 8, 8, 8, 8, 12])
