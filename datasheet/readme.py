import re

from datasheet.tables import within
from datasheet.values import CORNERS, DatasheetError

BEGIN = "<!-- results table: written by make datasheet, edit datasheet/readme.py instead -->"
END = "<!-- end of the results table -->"
FLOW_SLACK = re.compile(r"^(\w+) corner: setup slack (-?[\d.]+) ns, hold slack (-?[\d.]+) ns$", re.MULTILINE)
HEADER = ["figure", "limit", "worst", "range", "status"]


def text(value, digits):
    return f"{value:,.{digits}f}"


def signed(value, digits):
    return f"{value:+,.{digits}f}"


def quantity(number, unit):
    return f"{number} {unit}" if unit else number


def limit(spec, unit, plural=False):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None and low != 0 and low != high:
        words = quantity(f"{low:g} to {high:g}", unit)
    elif high is not None:
        words = quantity(f"{high:g}", unit)
    elif low is not None:
        words = quantity(f"{low:g}", unit)
    else:
        return ""
    if spec.get("stretch"):
        words += " (stretch)"
    elif spec.get("project"):
        words += " (project rows)" if plural else " (project row)"
    return words


def margin(spec, value):
    low, high = spec.get("min"), spec.get("max")

    # a floor of 0 under a maximum only keeps a magnitude from passing by its sign
    if low == 0 and high is not None:
        low = None
    room = [value - low] if low is not None else []
    room += [high - value] if high is not None else []
    return min(room) if room else -value


def worst(spec, figures):
    """the entry nearest its limit, the largest where the row has none"""
    if not figures:
        raise DatasheetError(f"row {spec.get('name', '')} has no values")
    return min(figures.items(), key=lambda item: margin(spec, item[1]))


class Results:
    def __init__(self, values, specs, pending=""):
        self.values = values
        self.specs = specs
        self.pending = pending

    def spec(self, key):
        if key not in self.specs:
            raise DatasheetError(f"no spec row {key}")
        return self.specs[key]

    def corners(self, key):
        spec = self.spec(key)
        return {corner: self.values.at(key, corner) for corner in spec.get("corners", CORNERS)}

    def samples(self, key):
        return {f"sample {sample}": value for sample, value in sorted(self.values.samples(key).items())}

    def one(self, key):
        entries = self.values.row(key)
        if len(entries) != 1:
            raise DatasheetError(f"row {key} has {len(entries)} values, one expected")
        (value, _), = entries.values()
        return value

    def status(self, key, figures):
        spec = self.spec(key)
        if within(spec, figures.values()):
            return "met"
        missed = [where for where, value in figures.items() if not within(spec, [value])]
        words = "missed"
        if len(missed) < len(figures):
            words += " at " + (", ".join(missed[:-1]) + " and " if len(missed) > 1 else "") + missed[-1]
        row = re.search(rf"^(\S+:spec:{key}|stretch_{key})\s.*$", self.pending, re.MULTILINE)
        if row and "attempt 3 of 3" in row.group(0):
            words += " after three attempts"
        if row:
            words += ", pending"
        return words

    def plain(self, figure, key, digits, unit, extra=""):
        spec = self.spec(key)
        figures = self.samples(key) if spec.get("samples") else self.corners(key)
        where, value = worst(spec, figures)
        numbers = figures.values()
        low, high = text(min(numbers), digits), text(max(numbers), digits)
        span = quantity(f"{low} to {high}", unit) if low != high else quantity(low, unit) + " everywhere"
        return [figure, limit(spec, unit), quantity(text(value, digits), unit) + f" ({where})", span + extra,
                self.status(key, figures)]

    def single(self, figure, key, digits, unit, span):
        spec = self.spec(key)
        value = self.one(key)
        return [figure, limit(spec, unit), quantity(text(value, digits), unit), span, self.status(key, {"": value})]

    def before(self, key, digits):
        figures = self.samples(key) if self.spec(key).get("samples") else self.corners(key)
        return f", {text(min(figures.values()), digits)} to {text(max(figures.values()), digits)} mV before trim"

    def settled(self):
        corners, samples = self.corners("settled"), self.samples("settled_mismatch")
        both = dict(corners, **samples)
        where, value = worst(self.spec("settled"), both)
        span = (f"{text(min(corners.values()), 2)} to {text(max(corners.values()), 2)} mV over corners, "
                f"{text(min(samples.values()), 2)} to {text(max(samples.values()), 2)} mV in the samples")
        status = "met" if all(self.status(key, figures) == "met" for key, figures in
                              (("settled", corners), ("settled_mismatch", samples))) else "missed"
        return ["offset 500 ns after a reset released just after a delayed clock edge, as a magnitude",
                limit(self.spec("settled"), "mV", plural=True), f"{text(value, 2)} mV ({where})", span, status]

    def boundary(self):
        rows = [("cal_msb_pos", self.spec("cal_msb_pos")), ("cal_msb_neg", self.spec("cal_msb_neg"))]
        residuals, before, codes = [], [], []
        for key, spec in rows:
            residuals.append(self.one(key))
            corner, = spec.get("corners", ["slow_cold"])
            folder = self.values.at_folder("calibrate", corner, spec.get("at", {}))
            before.append(self.values.printed_in(folder, "before_mv"))
            codes.append(self.values.printed_in(folder, "code"))
        worst_value = max(residuals, key=abs)
        status = "met" if all(within(spec, [value]) for (_, spec), value in zip(rows, residuals)) else "missed"
        return [f"residual at the MSB boundary, {corner}, untrimmed {signed(before[0], 1)} and "
                f"{signed(before[1], 1)} mV", limit(rows[0][1], "mV", plural=True), f"{signed(worst_value, 2)} mV",
                f"{signed(residuals[0], 2)} and {signed(residuals[1], 2)} mV, codes {codes[0]:+.0f} and "
                f"{codes[1]:+.0f}", status]

    def supply(self):
        spec = self.spec("idd")
        judged = self.corners("idd")
        where, value = worst(spec, judged)
        every = [self.values.at("calibrate.idd_ma", corner) for corner in CORNERS]
        return ["supply current after calibration", limit(spec, "mA"), f"{text(value, 2)} mA ({where})",
                f"judged at {' and '.join(judged)}, {text(min(every), 2)} to {text(max(every), 2)} mA over corners",
                self.status("idd", judged)]

    def overshoot(self):
        row = self.plain("overshoot of the OTA's local common-mode loop after a common-mode step, worse mode",
                         "ota_cm_step", 1, "%")
        worse = set()
        for corner in self.corners("ota_cm_step"):
            receive = self.values.at("loop.ota_cm_rx_overshoot_pct", corner)
            calibration = self.values.at("loop.ota_cm_cal_overshoot_pct", corner)
            worse.add("calibration" if calibration >= receive else "receive")
        row[3] += f", {worse.pop()} the worse mode at every corner" if len(worse) == 1 else ", the worse mode varies"
        return row

    def mode_shift(self):
        row = self.plain("output shift between modes at a fixed code, 10 samples", "mode_shift", 4, "mV")
        values = self.samples("mode_shift").values()
        if max(abs(value) for value in values) < 0.001:
            row[3] = "under 0.001 mV"
        row[2] = row[2].split(" (")[0]
        return row

    def startup(self):
        row = self.plain("start-up after a 10 us supply ramp", "startup", 2, "us")
        figures = self.corners("startup")
        if max(figures.values()) == 0:
            row[2] = "0 us"
            row[3] = "settled as the ramp ends"
        return row

    def tau(self):
        figures = {corner: self.values.at("calibrate.tau_ns", corner) for corner in CORNERS}
        where, value = max(figures.items(), key=lambda item: item[1])
        return ["calibration step time constant, LO running", "", f"{text(value, 2)} ns ({where})",
                f"{text(min(figures.values()), 2)} to {text(max(figures.values()), 2)} ns", "printed as tau_ns"]

    def model_yield(self):
        row = self.plain("model draws within 25 mV after trim, 200 draws a corner", "model_yield", 1, "%")
        figures = self.corners("model_yield")
        if min(figures.values()) == 100:
            row[2] = "100 %"
            row[3] = "100 % at every corner, no misses"
        return row

    def logic(self):
        failures, checks = self.one("logic_bench"), self.values.at("logic.checks", "typ")
        rows = [
            ["failed checks of the self-checking search bench, RTL in Verilator", limit(self.spec("logic_bench"), ""),
             f"{failures:,.0f} of {checks:,.0f}", "one run", self.status("logic_bench", {"": failures})],
            self.single("unknown outputs after reset, RTL in Icarus", "logic_reset", 0, "", "one run"),
            self.single("routing and antenna violations after the stock flow", "flow_violations", 0, "", "one run"),
        ]
        slacks = {corner: (float(setup), float(hold)) for corner, setup, hold in
                  FLOW_SLACK.findall(self.values.log_text("flow", "typ"))}
        if len(slacks) < 2:
            raise DatasheetError("the flow's log gives the slack of fewer than two Liberty corners")
        for index, (figure, key) in enumerate((("setup slack, worse of the slow and fast Liberty corners, 5 % "
                                                "derate", "flow_setup"),
                                               ("hold slack, worse of the two corners", "flow_hold"))):
            corner, value = min(((corner, pair[index]) for corner, pair in slacks.items()), key=lambda item: item[1])
            judged = self.one(key)
            if abs(judged - value) > 5e-4:
                raise DatasheetError(f"{key} is {judged} ns, the flow's log gives {value} ns at {corner}")
            others = " and ".join(text(pair[index], 3) for pair in sorted(slacks.values(), key=lambda p: p[index]))
            rows.append([figure, limit(self.spec(key), "ns"), f"{text(value, 3)} ns ({corner})", others + " ns",
                         self.status(key, {"": judged})])
        return rows

    def rows(self):
        table = [
            self.plain("residual offset after trim", "offset", 2, "mV", self.before("offset_before", 2)),
            self.plain("residual offset, 10 mismatch samples", "offset_mismatch", 2, "mV",
                       self.before("offset_before_mismatch", 1)),
            self.settled(),
            self.boundary(),
            self.plain("calibration time, reset released just after a delayed clock edge", "cal_time", 1, "ns"),
            self.plain("catch-up slot, `done` to the fall of `cal`", "catchup", 1, "ns"),
            self.plain("time at the opposite code polarity", "code_polarity", 0, "ns"),
            self.supply(),
            self.plain("DC conversion gain, capacitor removed, over the differential EMF of the 200 ohm source", "gain", 2,
                       "dB"),
            self.plain("HD3 at 600 mVpp, 1 MHz, extracted core", "hd3", 1, "dBc"),
            self.plain("receive loop margin", "pm_rx", 1, "deg"),
            self.plain("calibration loop margin, during the search", "pm_cal", 1, "deg"),
            self.plain("catch-up loop margin, `cal` and `done` high", "pm_catchup", 1, "deg"),
            self.plain("CMFB margin, worst of receive, calibration and catch-up", "pm_cm", 1, "deg"),
            self.plain("V-to-I servo margin", "pm_ref", 1, "deg"),
            self.overshoot(),
            self.plain("loaded DC gain of the OTA", "dc_gain", 1, "dB"),
            self.single("loaded DC gain at fast_cold moved to 1.08 V and 85 C", "dc_gain_fast_hot_low", 1, "dB",
                        "one case"),
            self.plain("MSB step, calibration mode, LO running", "msb_step", 1, "mV"),
            self.plain("MSB trial error at the strobe, 40 ns after the step", "trial_error", 2, "mV"),
            self.single("MSB trial error at fast_cold moved to 1.08 V and 85 C", "trial_error_fast_hot_low", 2, "mV",
                        "both signs"),
            self.mode_shift(),
            self.startup(),
            self.tau(),
            self.plain("output noise, 10 kHz to 1 MHz, .noise estimate with the switches biased on and the source "
                       "at the quad", "noise", 3, "mVrms"),
            self.plain("model DC conversion gain against its transistor run", "model_gain", 2, "dB"),
            self.model_yield(),
            self.plain("latch clock to output, 10 uV input at the channel's output common mode", "timing_latch", 3,
                       "ns"),
            self.plain("clk_buf delay, clk pin to the strobe", "timing_strobe", 3, "ns"),
            self.plain("clk_buf delay, clk pin to the delayed clock, latest edge", "timing_delayed_late", 2, "ns"),
            self.plain("clk_buf delay, clk pin to the delayed clock, earliest edge", "timing_delayed_early", 2, "ns"),
        ]
        return table + self.logic()


def markdown(rows):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def block(rows, label):
    return [BEGIN, "",
            f"The table is written by `make datasheet` (`python3 -m datasheet`) from the {label}, "
            "the run behind the datasheet's tables.", ""] + markdown(rows) + ["", END]


def replace(readme, lines):
    if readme.count(BEGIN) != 1 or readme.count(END) != 1:
        raise DatasheetError("README.md must hold each marker of the results table exactly once")
    start, stop = readme.index(BEGIN), readme.index(END) + len(END)
    if stop < start:
        raise DatasheetError("README.md has the end marker of the results table before its start")
    return readme[:start] + "\n".join(lines) + readme[stop:]
