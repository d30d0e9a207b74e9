import numpy as np

from datasheet.values import CORNERS, DatasheetError
from meas import calibrate, loop, raw
from meas.cli import LO_HZ
from meas.signals import MeasureError

COLOURS = {"typ": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple", "fast_cold": "tab:green"}
MODES = (("0", "receive", "-"), ("1", "calibration", "--"))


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
    upper.legend(fontsize=6, ncol=1, loc="upper right")
    upper.set_title("TIA loop gain, switches on, rf_cap and 200 ohm source", fontsize=9)
    save(figure, path, label)


def gain_hd3(path, values, label):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3))
    positions = np.arange(len(CORNERS))
    gains = [values.at("gain", corner) for corner in CORNERS]
    models = [values.at("model.gain_model_db", corner) for corner in CORNERS]
    left.plot(positions, gains, "o", color="tab:blue", label="transistors, extracted core")
    left.plot(positions, models, "x", color="tab:orange", label="model")
    for limit in (18, 24):
        left.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    left.set_ylim(17, 25)
    left.set_ylabel("DC conversion gain (dB)")
    left.legend(fontsize=7, loc="lower center")
    hd3 = [values.at("hd3", corner) for corner in CORNERS]
    right.plot(positions, hd3, "o", color="tab:blue")
    right.axhline(-45, color="tab:red", linewidth=0.8, linestyle="--")
    right.set_ylim(-100, -40)
    right.set_ylabel("HD3 at 600 mVpp, 1 MHz (dBc)")
    for axis in (left, right):
        axis.set_xticks(positions, CORNERS, fontsize=7)
        axis.set_xlim(-0.5, len(CORNERS) - 0.5)
    save(figure, path, label)


def histogram(path, values, label):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 3))
    bins = np.arange(-27, 27.5, 1.0)
    for corner in CORNERS:
        residuals = np.array(values.draws(corner))
        inside = np.mean(np.abs(residuals) <= 25) * 100
        axis.hist(residuals, bins=bins, histtype="step", color=COLOURS[corner],
                  label=f"{corner}, {len(residuals)} draws, {inside:.1f} % within 25 mV")
    for limit in (-25, 25):
        axis.axvline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axis.set_xlabel("residual offset after trim, model (mV)")
    axis.set_ylabel("draws")
    axis.legend(fontsize=7, loc="upper left")
    save(figure, path, label)
