import tomllib
from dataclasses import dataclass

from datasheet.values import CORNERS, DatasheetError

TRANSISTORS = "extracted core"
MODEL = "model"
BLOCK_RUN = "extracted core, model's block run"


@dataclass
class Line:
    parameter: str
    conditions: str
    key: str
    unit: str
    digits: int = 1
    source: str = TRANSISTORS
    scope: str = "corners"
    printed: str = ""


CHARACTERISTICS = {
    "Conversion": [
        Line("DC conversion gain", "RF tone at the LO frequency, C_F removed; magnitude over the four phases, over the "
             "differential EMF of the 200 ohm source", "gain", "dB", 2),
        Line("DC conversion gain", "the same, gain part of the model", "model.gain_model_db", "dB", 2, MODEL),
        Line("model gain error", "model against its own 3 x 40 ns transistor run", "model_gain", "dB", 2, MODEL),
        Line("HD3", "1 MHz, 600 mVpp differential, switches held on in one phase", "hd3", "dBc", 1),
        Line("output swing of the HD3 run", "differential", "hd3_swing", "mVpp", 0),
        Line("output noise, 10 kHz to 1 MHz", ".noise estimate, switches biased on, 200 ohm at the quad",
             "noise", "mVrms", 3),
    ],
    "Offset and calibration": [
        Line("offset before trim", "LO running, RF terminated", "offset_before", "mV", 2),
        Line("offset before trim", "10 mismatch samples", "offset_before_mismatch", "mV", 1, scope="samples"),
        Line("residual offset after trim", "LO running, RF terminated", "offset", "mV", 2),
        Line("residual offset after trim", "10 mismatch samples", "offset_mismatch", "mV", 2, scope="samples"),
        Line("residual offset after trim", "model, 200 draws a corner", "draws", "mV", 2, MODEL),
        Line("draws within 25 mV after trim", "model, 200 draws a corner", "model_yield", "%", 1, MODEL),
        Line("offset 500 ns after release", "magnitude, C_F reconnected", "settled", "mV", 2),
        Line("offset 500 ns after release", "10 mismatch samples", "settled_mismatch", "mV", 2, scope="samples"),
        Line("residual at the MSB boundary", "slow_cold, untrimmed offset just below the MSB weight, +",
             "cal_msb_pos", "mV", 2, scope="one"),
        Line("residual at the MSB boundary", "the same, -", "cal_msb_neg", "mV", 2, scope="one"),
        Line("calibration time", "reset release just after a delayed clock edge to frozen code", "cal_time", "ns", 1),
        Line("catch-up slot", "done to the fall of cal", "catchup", "ns", 1),
        Line("time at the opposite code polarity", "after release", "code_polarity", "ns", 1),
        Line("output shift between modes", "fixed code, 10 mismatch samples", "mode_shift", "mV", 4, scope="samples"),
        Line("calibration step time constant", "LO running", "calibrate.tau_ns", "ns", 2),
    ],
    "Trim DAC": [
        Line("MSB step at the output", "calibration mode, LO running", "msb_step", "mV", 1),
        Line("MSB trial error at the strobe", "40 ns after the step, each sign", "trial_error", "mV", 2),
        Line("MSB trial error at the strobe", "fast_cold moved to 1.08 V and 85 C", "trial_error_fast_hot_low",
             "mV", 2, scope="one"),
        Line("LSB step at the output", "DC, LO held, scaled to the running loop", "model.lsb_mv", "mV", 2, BLOCK_RUN),
        Line("trim range at the output", "code -63 to +63, the smaller sign, the same", "range", "mV", 0, BLOCK_RUN),
    ],
    "Loops": [
        Line("receive loop phase margin", "switches on, rf_cap and 200 ohm source", "pm_rx", "deg", 1),
        Line("receive loop unity-gain frequency", "the same", "loop.fu_rx_mhz", "MHz", 0),
        Line("calibration loop phase margin", "C_F out, during the search (``cal`` high, ``done`` low)", "pm_cal",
             "deg", 1),
        Line("catch-up loop phase margin", "C_F out, in the catch-up slot (``cal`` and ``done`` high)", "pm_catchup",
             "deg", 1),
        Line("CMFB loop phase margin", "worst of receive, calibration and the catch-up slot", "pm_cm", "deg", 1),
        Line("V-to-I servo phase margin", "", "pm_ref", "deg", 1),
        Line("OTA local common-mode step overshoot", "worse mode", "ota_cm_step", "%", 1),
        Line("OTA loaded DC gain", "receive loop gain at 1 kHz, rf_cap open", "dc_gain", "dB", 1),
        Line("OTA loaded DC gain", "fast_cold moved to 1.08 V and 85 C", "dc_gain_fast_hot_low", "dB", 1,
             scope="one"),
    ],
    "Supply and start-up": [
        Line("supply current", "after calibration, LO at 2.44 GHz, logic excluded", "idd", "mA", 2,
             printed="calibrate.idd_ma"),
        Line("start-up", "supply ramp of 10 us, settled after its end", "startup", "us", 2),
    ],
}

LOGIC = [
    ("failed checks of the search bench", "RTL, Verilator", "logic_bench", ""),
    ("unknown outputs after reset", "RTL, Icarus", "logic_reset", ""),
    ("routing and antenna violations", "stock flow", "flow_violations", ""),
    ("setup slack", "worse of slow and fast Liberty, 5 % derate", "flow_setup", "ns"),
    ("hold slack", "the same", "flow_hold", "ns"),
]


def limits(root):
    rows = {}
    for path, project in ((root / "signoff/tune_null.limits.toml", False), (root / "signoff/tune_null.toml", True)):
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        for spec in data.get("spec", []):
            rows[spec["name"]] = dict(spec, project=project)
    return rows


def limit_text(spec, corners=True):
    low, high = spec.get("min"), spec.get("max")
    if low is None and high is None:
        return "printed"
    if low is not None and high is not None and low == high:
        text = f"exactly {high:g}"
    elif low is not None and high is not None and low == -high:
        text = f"-{high:g} to {high:g}"
    elif low is not None and high is not None and low != 0:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = f"at least {low:g}"
    if spec.get("stretch"):
        text += ", stretch"
    if corners and spec.get("corners"):
        text += " at " + " and ".join(spec["corners"])
    if spec["project"]:
        text += " (project)"
    return text


def within(spec, values):
    low, high = spec.get("min"), spec.get("max")
    return all((low is None or value >= low) and (high is None or value <= high) for value in values)


def dac_range(values, corner):
    data, path = values.model(corner)
    try:
        return min(abs(sum(float(step) for step in steps)) for steps in data["dac"]["bits"].values())
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise DatasheetError(f"{path}: DAC steps: {error}") from None


def gather(values, line, spec):
    if line.key == "draws":
        return {f"{corner} draw {index}": value for corner in CORNERS
                for index, value in enumerate(values.draws(corner))}
    if line.key == "range":
        return {corner: dac_range(values, corner) for corner in CORNERS}
    if line.scope == "samples":
        return {f"sample {sample}": value for sample, value in values.samples(line.key).items()}
    if line.scope == "one":
        return {where: value for where, (value, _) in values.row(line.key).items()}
    if line.printed:
        return {corner: values.at(line.printed, corner) for corner in CORNERS}
    corners = spec.get("corners", CORNERS) if spec else CORNERS
    return {corner: values.at(spec["name"] if spec else line.key, corner) for corner in corners}


def status(spec, figures):
    if spec is None:
        return "printed"
    if spec.get("min") is None and spec.get("max") is None:
        return "printed"
    met = within(spec, figures)
    if spec.get("stretch"):
        return "stretch, met" if met else "stretch, missed"
    return "met" if met else "missed"


def cell(value, digits):
    text = f"{value:,.{digits}f}"
    return text.replace("-", "\u2212")


def characteristics(values, root):
    specs = limits(root)
    lines = []
    for group, entries in CHARACTERISTICS.items():
        lines.append((group, None))
        for line in entries:
            spec = specs.get(line.key)
            if spec is None and "." not in line.key and line.key not in ("range", "draws"):
                raise DatasheetError(f"no spec row {line.key}")
            figures = gather(values, line, spec)
            numbers = list(figures.values())
            judged = [figures[corner] for corner in spec["corners"]] if line.printed else numbers
            typ = figures.get("typ")
            if line.scope == "samples" or line.key == "draws":
                typ = None
            low, high = min(numbers), max(numbers)
            row = {
                "parameter": line.parameter,
                "conditions": line.conditions,
                "min": cell(low, line.digits),
                "typ": "" if typ is None else cell(typ, line.digits),
                "max": cell(high, line.digits),
                "unit": line.unit,
                "limit": limit_text(spec) if spec else "printed",
                "source": line.source,
                "status": status(spec, judged),
            }
            lines.append((group, row))
    return lines


def logic(values, root):
    specs = limits(root)
    rows = []
    for parameter, conditions, key, unit in LOGIC:
        spec = specs[key]
        entries = values.row(key)
        if len(entries) != 1:
            raise DatasheetError(f"row {key} has {len(entries)} values, one expected")
        (value, _), = entries.values()
        digits = 3 if unit else 0
        rows.append({"parameter": parameter, "conditions": conditions, "value": cell(value, digits),
                     "unit": unit, "limit": limit_text(spec, corners=False), "status": status(spec, [value])})
    return rows


def rst_table(header, rows, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for row in [header, *rows]:
        out.append("   * - " + (row[0] or "\\ "))
        for item in row[1:]:
            out.append("     - " + (item if item else "\\ "))
    out.append("")
    return out


def write_characteristics(values, root):
    header = ["parameter", "conditions", "min", "typ", "max", "unit", "limit", "source", "status"]
    out = []
    group_rows = {}
    for group, row in characteristics(values, root):
        if row is None:
            group_rows[group] = []
            continue
        group_rows[group].append([row["parameter"], row["conditions"], row["min"], row["typ"], row["max"],
                                  row["unit"], row["limit"], row["source"], row["status"]])
    for group, rows in group_rows.items():
        out += [group, "~" * len(group), ""]
        out += rst_table(header, rows, widths=[22, 30, 8, 8, 8, 8, 14, 10, 10])
    return out
