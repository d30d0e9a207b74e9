import numpy as np

from datasheet.values import CORNERS, DatasheetError
from meas import calibrate, loop, raw
from meas.cli import LO_HZ
from meas.signals import MeasureError

COLOURS = {"typ": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple", "fast_cold": "tab:green"}
MODES = (("0", "receive", "-"), ("1", "calibration", "--"), ("2", "catch-up", ":"))


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def footer(figure, label):
    figure.text(0.99, 0.005, label, ha="right", va="bottom", fontsize=6, color="gray")


def save(figure, path, label):
    footer(figure, label)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path, dpi=100)
    pyplot().close(figure)


def calibration(path, folder, label):
    try:
        plot = raw.load(folder / "calibrate.raw")
        _, _, marks = calibrate.measure_run(plot, LO_HZ)
    except (MeasureError, raw.RawError) as error:
        raise DatasheetError(f"calibration plot: {error}") from None
    calibrate.plot_png(path, plot, marks, 1 / LO_HZ, note=label)


def loop_gain(folder, stem):
    try:
        voltage = raw.load(folder / f"{stem}_v.raw", "ac")
        current = raw.load(folder / f"{stem}_i.raw", "ac")
        gain = loop.tian_loop_gain(voltage.vector("fwd"), voltage.vector("ret"), current.vector("i(ip)"))
        frequency, magnitude, phase = loop._loop_phase(voltage.scale, gain)
        margin = loop.phase_margin(voltage.scale, gain)
    except (MeasureError, raw.RawError) as error:
        raise DatasheetError(f"{folder}: loop {stem}: {error}") from None
    return frequency, magnitude, phase, margin


def loops(path, folders, label):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for corner in CORNERS:
        for stem, mode, style in MODES:
            frequency, magnitude, phase, margin = loop_gain(folders[corner], f"dm_{stem}")
            name = f"{corner}, {mode}, {margin:.1f} deg"
            upper.semilogx(frequency, magnitude, style, color=COLOURS[corner], linewidth=0.9, label=name)
            lower.semilogx(frequency, phase, style, color=COLOURS[corner], linewidth=0.9)
    upper.axhline(0, color="gray", linewidth=0.5)
    lower.axhline(-180, color="gray", linewidth=0.5)
    upper.set_ylabel("|T| (dB)")
    lower.set_ylabel("phase of T (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.set_ylim(-40, 90)
    lower.set_ylim(-270, 10)
    upper.legend(fontsize=6, ncol=2, loc="upper right")
    upper.set_title("TIA loop gain, switches on, rf_cap and 200 ohm source", fontsize=9)
    save(figure, path, label)


def bounds(specs, key):
    spec = specs.get(key)
    if spec is None:
        raise DatasheetError(f"no spec row {key} for a plot's limit lines")
    found = [float(spec[side]) for side in ("min", "max") if spec.get(side) is not None]
    if not found:
        raise DatasheetError(f"spec row {key} has no limit to draw")
    return found


def gain_hd3(path, values, label, specs):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3))
    positions = np.arange(len(CORNERS))
    gains = [values.at("gain", corner) for corner in CORNERS]
    models = [values.at("model.gain_model_db", corner) for corner in CORNERS]
    left.plot(positions, gains, "o", color="tab:blue", label="transistors, extracted core")
    left.plot(positions, models, "x", color="tab:orange", label="model")
    gain_limits = bounds(specs, "gain")
    for limit in gain_limits:
        left.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    left.set_ylim(min(gain_limits + gains + models) - 1, max(gain_limits + gains + models) + 1)
    left.set_ylabel("DC conversion gain (dB)")
    left.legend(fontsize=7, loc="lower center")
    hd3 = [values.at("hd3", corner) for corner in CORNERS]
    hd3_limits = bounds(specs, "hd3")
    right.plot(positions, hd3, "o", color="tab:blue")
    for limit in hd3_limits:
        right.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    right.set_ylim(min(hd3_limits + hd3) - 10, max(hd3_limits + hd3) + 5)
    swing, = bounds(specs, "hd3_swing")
    right.set_ylabel(f"HD3 at {swing:g} mVpp, 1 MHz (dBc)")
    for axis in (left, right):
        axis.set_xticks(positions, CORNERS, fontsize=7)
        axis.set_xlim(-0.5, len(CORNERS) - 0.5)
    save(figure, path, label)


def histogram(path, values, label, specs):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 3))
    window = bounds(specs, "offset")
    if len(window) != 2:
        raise DatasheetError("spec row offset needs both limits for the histogram")
    low, high = window
    bins = np.arange(np.floor(low) - 2, np.ceil(high) + 2.5, 1.0)
    for corner in CORNERS:
        residuals = np.array(values.draws(corner))
        inside = np.mean((residuals >= low) & (residuals <= high)) * 100
        axis.hist(residuals, bins=bins, histtype="step", color=COLOURS[corner],
                  label=f"{corner}, {len(residuals)} draws, {inside:.1f} % within {low:g} to {high:g} mV")
    for limit in (low, high):
        axis.axvline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axis.set_xlabel("residual offset after trim, model (mV)")
    axis.set_ylabel("draws")
    axis.legend(fontsize=7, loc="upper left")
    save(figure, path, label)
