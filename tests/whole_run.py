import json

import numpy as np

from conftest import write_raw

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
LO_HZ = 2.44e9

# made-up figures in the layout of a whole signoff run, shaped after the CI run on fc300ee
ROWS = {
    "gain": (21.81, 21.62, 21.79, 21.44),
    "hd3": (-88.1, -82.0, -90.5, -85.0),
    "hd3_swing": (612, 612, 612, 612),
    "noise": (0.437, 0.482, 0.440, 0.360),
    "offset_before": (2.00, 3.07, 1.72, 2.50),
    "offset": (-3.03, -3.12, -2.75, -2.90),
    "settled": (2.87, 4.07, 3.10, 3.00),
    "cal_time": (444.4, 445.8, 443.2, 444.0),
    "catchup": (24.3, 24.6, 24.5, 24.4),
    "code_polarity": (0, 0, 0, 0),
    "msb_step": (317.4, 279.2, 290.0, 357.4),
    "trial_error": (2.16, 3.19, 2.50, 1.41),
    "pm_rx": (81.2, 86.4, 84.0, 77.6),
    "pm_cal": (56.8, 59.8, 58.0, 54.0),
    "pm_catchup": (51.0, 52.8, 53.6, 49.2),
    "pm_cm": (61.7, 66.9, 64.0, 57.3),
    "pm_ref": (93.6, 96.0, 95.0, 92.3),
    "ota_cm_step": (9.5, 7.6, 8.0, 17.2),
    "dc_gain": (66.2, 63.9, 71.4, 65.0),
    "startup": (0, 0, 0, 0),
    "model_gain": (0.13, 0.19, 0.13, 0.11),
    "model_yield": (100, 100, 100, 100),
    "timing_latch": (0.706, 1.223, 1.339, 0.444),
    "timing_strobe": (0.091, 0.138, 0.134, 0.063),
    "timing_delayed_late": (5.05, 6.46, 6.27, 3.97),
    "timing_delayed_early": (4.98, 6.25, 6.09, 3.95),
}
SAMPLES = {
    "offset_before_mismatch": (-36.76, 2.89, -69.23, 106.86),
    "offset_mismatch": (-2.79, -6.24, 3.37, 2.87),
    "settled_mismatch": (0.10, 6.76, 2.00, 3.00),
    "mode_shift": (0.0000, 0.0005, 0.0002, 0.0001),
}
ONE = {
    "cal_msb_pos": ("slow_cold", 3.86),
    "cal_msb_neg": ("slow_cold", -0.48),
    "trial_error_fast_hot_low": ("fast_cold", 2.26),
    "dc_gain_fast_hot_low": ("fast_cold", 61.4),
    "idd": ("typ", 4.05),
    "logic_bench": ("typ", 0),
    "logic_reset": ("typ", 0),
    "flow_violations": ("typ", 0),
    "flow_setup": ("typ", 2.095),
    "flow_hold": ("typ", 0.131),
}
PRINTED = {
    "calibrate": {"tau_ns": (5.59, 6.50, 7.03, 4.21), "idd_ma": (4.05, 3.10, 2.94, 4.38)},
    "model": {"gain_model_db": (21.91, 21.81, 21.92, 21.53), "lsb_mv": (9.93, 8.74, 9.00, 11.18)},
    "loop": {"fu_rx_mhz": (127, 93, 100, 173), "ota_cm_rx_overshoot_pct": (5.0, 4.0, 4.5, 9.0),
             "ota_cm_cal_overshoot_pct": (9.5, 7.6, 8.0, 17.2)},
}
INTEGRATION = {
    "rf_pins": {"zin_r_ohm": (88.3, 132.6, 127.0, 65.0), "zin_x_ohm": (-51.9, -47.4, -47.0, -56.7),
                "zin_mag_ohm": (102.4, 140.8, 135.4, 86.2), "zin_deg": (-30.4, -19.7, -20.3, -41.1),
                "zin_image_ohm": (19.5, 19.5, 19.3, 16.6), "lop_c_ff": (38.3, 34.4, 34.7, 41.7),
                "lon_c_ff": (38.4, 34.3, 34.7, 41.6), "lop_q_fc": (48.4, 40.5, 40.8, 56.6),
                "lon_q_fc": (48.3, 40.6, 40.9, 56.5)},
    "clk_pin": {"clk_c_ff": (14.1, 13.4, 13.4, 14.9), "clk_q_fc": (17.4, 14.7, 14.8, 20.2),
                "clk_stopped_c_ff": (10.9, 10.3, 10.4, 11.4), "clk_stopped_q_fc": (14.0, 11.8, 11.9, 16.3)},
    "baseband": {"zt_kohm": (5.396, 5.977, 5.876, 4.835), "bw_mhz": (1.467, 1.202, 1.223, 1.821),
                 "zout_ohm": (2.84, 3.92, 2.47, 2.11), "swing_mvpp": (2057, 1829, 1827, 2267)},
}
COMMON_MODE = (0.610, 0.585, 0.590, 0.640)
BOUNDARY = {"slow_cold_rfamp_0.0204_rfphase_94.3": (252.5, -28), "slow_cold_rfamp_-0.0204_rfphase_94.3": (-248.9, 28)}
FLOW_LOG = """flow: routed
slow corner: setup slack 2.0950 ns, hold slack 0.3110 ns
fast corner: setup slack 2.5800 ns, hold slack 0.1310 ns
area_um2 = 1344.2
power_uw = 28.5
"""


def log(folder, figures, name="post.log", text=""):
    folder.mkdir(parents=True, exist_ok=True)
    body = text + "".join(f"{key} = {value}\n" for key, value in figures.items())
    (folder / name).write_text(body)


def loop_raws(folder, unity_hz):
    frequency = np.logspace(3, 10, 141)
    dc = 3000.0
    loop_gain = dc / ((1 + 1j * frequency / (unity_hz / dc)) * (1 + 1j * frequency / (2 * unity_hz)))
    through = 2 * loop_gain + 1
    for mode in ("0", "1", "2"):
        write_raw(folder / f"dm_{mode}_v.raw", [("AC Analysis", {
            "frequency": frequency.astype(complex), "v(fwd)": np.ones_like(through), "v(ret)": -through})])
        write_raw(folder / f"dm_{mode}_i.raw", [("AC Analysis", {
            "frequency": frequency.astype(complex), "i(ip)": -1 / (through + 1)})])


def calibrate_raw(folder, common_mode):
    from test_calibrate import _run
    vectors = _run(catchup=25e-9)
    shift = common_mode - 0.6
    vectors["v(outp)"] = vectors["v(outp)"] + shift
    vectors["v(outn)"] = vectors["v(outn)"] + shift
    write_raw(folder / "calibrate.raw", [("Transient Analysis", vectors)])


def build(root):
    spec = root / "signoff" / "tune_null" / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for name, values in ROWS.items():
        lines += [f"{name},{corner},{value},x,extracted" for corner, value in zip(CORNERS, values)]
    for name, values in SAMPLES.items():
        lines += [f"{name},typ sample {index},{value},x,extracted" for index, value in enumerate(values, start=1)]
    for name, (where, value) in ONE.items():
        lines.append(f"{name},{where},{value},x,extracted")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")

    for index, corner in enumerate(CORNERS):
        for bench, figures in PRINTED.items():
            log(spec / bench / corner, {key: values[index] for key, values in figures.items()})
        calibrate_raw(spec / "calibrate" / corner, COMMON_MODE[index])
        loop_raws(spec / "loop" / corner, PRINTED["loop"]["fu_rx_mhz"][index] * 1e6)
        draws = [{"residual_mv": value} for value in np.linspace(-10, 10, 21) + index]
        (spec / "model" / corner / "model.json").write_text(json.dumps(
            {"dac": {"bits": {"0": [10, 20, 40, 80, 160, 320], "1": [-10, -20, -40, -80, -160, -320]}},
             "draws": draws}))
    for name, (before, code) in BOUNDARY.items():
        log(spec / "calibrate" / name, {"before_mv": before, "code": code})
    log(spec / "logic" / "typ", {"failures": 0, "checks": 179520, "unknown_outputs": 0}, "command.log")
    log(spec / "flow" / "typ", {}, "command.log", FLOW_LOG)

    runs = root / "integration" / "spec"
    for bench, figures in INTEGRATION.items():
        for index, corner in enumerate(CORNERS):
            log(runs / bench / corner, {key: values[index] for key, values in figures.items()})
    return root / "signoff" / "tune_null", root / "integration"
