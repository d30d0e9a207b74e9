# Measurement scripts

The `meas` package reads the ngspice raw files that the benches write and prints their figures as lines of the form `name = number`. Each command runs as a signoff `post` script. It starts in the project root and reads its raw files from the folder in `SIGNOFF_DIR`, or from the folder given with `--dir`. Only numpy is needed, and matplotlib only for `--png`.

A command prints nothing on standard output unless every figure it owes could be measured. A missing, truncated or garbled raw file, a missing vector, an edge that is never found, or a window that falls outside the data ends the command with exit status 1 and a one-line message on standard error.

## Commands

| command | reads | prints |
|---|---|---|
| `python3 -m meas.calibrate` | `calibrate.raw` | before_mv, residual_mv, settled_mv, settled_sign, cal_ns, idd_ma, code, wrong_polarity_ns, catchup_ns, tau_ns |
| `python3 -m meas.step` | `step_0.raw`, `step_1.raw` | msb_step_mv, trial_error_mv, trial_error_sign, each twice |
| `python3 -m meas.gain --amp-mv 2` | `gain_0.raw`, `gain_90.raw`, `gain_180.raw`, `gain_270.raw` | gain_db, phase_deg |
| `python3 -m meas.hd3 --f0 1e6 --periods 2` | `hd3.raw` | hd3_dbc, swing_mvpp |
| `python3 -m meas.noise --f1 1e4 --f2 1e6` | `noise.raw` | vn_mvrms |
| `python3 -m meas.loop rx cal` | `rx_v.raw`, `rx_i.raw`, `cal_v.raw`, `cal_i.raw` | pm_rx_deg, fu_rx_mhz, pm_cal_deg, fu_cal_mhz |
| `python3 -m meas.startup` | `startup.raw` | ready_us |
| `python3 -m meas.pins rf` | `rf_pins_0.raw`, `rf_pins_90.raw` | zin_r_ohm, zin_x_ohm, zin_mag_ohm, zin_deg, zin_image_ohm, lop_c_ff, lop_q_fc, lon_c_ff, lon_q_fc |
| `python3 -m meas.pins clk` | `clk_pin_1.raw`, `clk_pin_0.raw` | clk_c_ff, clk_q_fc, clk_stopped_c_ff, clk_stopped_q_fc |
| `python3 -m meas.baseband` | `baseband_dc.raw`, `baseband_zt.raw`, `baseband_zout.raw` | zt_kohm, bw_mhz, zout_ohm, swing_mvpp |
| `python3 -m meas.timing --input 10uv=1e-5 --input 1mv=1e-3` | `timing.raw` | strobe_ns, clk_dly_ns, clk_dly_min_ns, latch_NAME_ns for each input level, cmp_lead_ns |
| `python3 -m meas.progress --log LOG -- COMMAND` | the lines that a deck echoes into LOG while COMMAND runs | each progress line (`calibrate: 185 of 740 ns (25 %)`) as it appears, and COMMAND's exit status |

`meas.pins` takes `--periods` (default 40) for the rf runs' window, `--rf-ohms` (default 100) for each RF source resistor, `--drive-ohms` (default 50) for the LO and clock sources and `--clk-hz` (default 20e6). `meas.baseband` takes `--hd3-dbc` (default -45) and `--zout-hz` (default 1e6).

Common options are `--dir` and `--lo-hz` (default 2.44e9) where an LO period is used. `meas.calibrate` and `meas.step` also take `--vdd` (used when `v(vdd)` is not saved, default `SIGNOFF_VDD`). `meas.calibrate` takes `--png FILE` and `--drift-ns` (default 105.3, R_F C_F). `meas.step` takes `--files` for its two records, `--strobe-ns` (default 40) and `--settled-ns` (default 160). `meas.loop` takes `--forward`, `--return` and `--probe` for the probe's node and source names (default `fwd`, `ret` and `vprobe`). A loop given as `STEM:NAME` is read from `STEM_v.raw` and `STEM_i.raw` and printed as `pm_NAME_deg`, and `--worst NAME=A,B` also prints `pm_NAME_deg` as the smaller margin of loops A and B. `meas.timing` takes `--input NAME=VOLTS` once for each differential input level of the deck (at least one). `meas.startup` takes `--hold-us` (default 2), `--ramp-end-us`, `--bias` for the bias node's vector and `--bias-min-v` (default 0.15).

## Figures

| figure | meaning | unit |
|---|---|---|
| before_mv | outp - outn averaged over the 40 whole LO periods ending 2 ns before the first code change after `rst_n` rises | mV |
| residual_mv | outp - outn averaged over the 40 whole LO periods ending at the last time point | mV |
| settled_mv | magnitude of outp - outn averaged over the 40 whole LO periods ending 500 ns after `rst_n` rises | mV |
| settled_sign | sign of that average, +1 or -1 | |
| cal_ns | first rising edge of `done` after the release, less the rising edge of `rst_n` | ns |
| idd_ma | mean of -i(vdd) over the 40 whole LO periods ending at the last time point; a value that is not positive is an error | mA |
| code | final signed trim code, -mag when `sign` is high and +mag when it is low | LSB |
| wrong_polarity_ns | total time after the release during which the signed code is non-zero and of the polarity opposite to the final `sign` | ns |
| catchup_ns | falling edge of `cal` after the release, less the rising edge of `done`; printed only when `v(cal)` is saved | ns |
| tau_ns | time constant of the MSB trial's output step | ns |
| msb_step_mv | magnitude of the step of the LO-period average of outp - outn, from the step of `m5` to the final level; the step to +32 first, then the step to -32 | mV |
| trial_error_mv | magnitude of the error of the LO-period average at the strobe instant against the final level, in the same order | mV |
| trial_error_sign | +1 where the output at the strobe is past the final level, -1 where it falls short of it | |
| gain_db | 20 log10 of the magnitude of (g_i, g_q) | dB |
| phase_deg | atan2(g_q, g_i) of the conversion gain | deg |
| hd3_dbc | third harmonic of the differential output against its fundamental | dBc |
| swing_mvpp | differential peak-to-peak swing of the fundamental | mV |
| vn_mvrms | output noise integrated from f1 to f2 | mVrms |
| pm_NAME_deg | phase margin of loop NAME, the smallest over all unity-gain crossings | deg |
| fu_NAME_mhz | unity-gain frequency at that crossing | MHz |
| ready_us | time from the end of the supply ramp until the bias node and the output common mode stay settled | us |
| zin_r_ohm, zin_x_ohm | real part and reactance of the direct term of the differential impedance at rfp and rfn | ohm |
| zin_mag_ohm, zin_deg | magnitude and angle of the same | ohm, deg |
| zin_image_ohm | magnitude of the image term, seen only by a tone exactly at the LO frequency | ohm |
| PIN_c_ff | fundamental of the pin current over that of the pin voltage, divided by 2 pi f | fF |
| PIN_q_fc | charge drawn from the pin's source in one period, the integral of the positive part of its current | fC |
| zt_kohm | magnitude of the differential transimpedance at the first point of the AC sweep | kohm |
| bw_mhz | first frequency at which the transimpedance falls 3 dB below that, interpolated in log frequency | MHz |
| zout_ohm | magnitude of the differential output voltage for a 1 A differential test current | ohm |
| swing_mvpp | differential peak-to-peak output at which the static transfer's third harmonic reaches `--hd3-dbc` | mV |
| strobe_ns | latest delay from a rising crossing of the clk pin (`tclk`) to the next rising crossing of the strobe (`tstrobe`) | ns |
| clk_dly_ns, clk_dly_min_ns | latest and earliest delay from a rising crossing of the clk pin to the next rising crossing of the delayed clock (`tclk_dly`) | ns |
| latch_NAME_ns | later of the rising and falling decisions on input level NAME, from the rising crossing of the strobe to the crossing of the latch output (`tcmp`) | ns |
| cmp_lead_ns | clk_dly_min_ns less strobe_ns less the latch delay of the smallest input level, the time by which `cmp` settles ahead of the logic's clock | ns |

Logic levels (`rst_n`, `done`, `cal`, `sign`, `m5` to `m0`) are read against vdd/2, with vdd taken from the last point of `v(vdd)`. Edges are found by linear interpolation between time points.

## Methods

**Averages.** A mean over whole periods is the trapezoidal integral over exactly that many periods, divided by their length. The window's end points are interpolated, so the average is exact for any LO phase and any time grid. A window that starts before the first point or ends after the last one is an error.

**Conversion gain.** The differential output of each phase run is averaged over the last 40 LO periods (`--periods`). With A the differential EMF amplitude of the RF source, g_i = (V0 - V180) / 2A and g_q = (V90 - V270) / 2A. The bench is wired so that V0 - V180 is positive. A negative value stops the command with "output polarity swapped".

**HD3.** The last `--periods` whole tone periods are resampled uniformly at a power of two points (at least 1024, and four times the simulated points in the window) and transformed with a plain FFT, without a window, because the record is coherent. The fundamental falls in bin `periods` and the third harmonic in bin 3 `periods`. The fundamental's bin must be the largest non-DC bin, so a tone at twice or half of `--f0` is an error. The simulated record must hold at least 64 time points a period, because linear resampling of a coarser grid adds distortion of its own.

**Noise.** The square of `onoise_spectrum` (plot "Noise Spectral Density Curves") is integrated by the trapezoidal rule from f1 to f2. The band edges are interpolated linearly in the squared density. The band must lie inside the swept range.

**Drift.** Before any figure is printed, the one-LO-period moving average of outp - outn is sampled at 1001 points over the last `--drift-ns` of the run. If its peak-to-peak movement exceeds 1 mV, the residual is not yet settled and `meas.calibrate` fails. The default window is R_F C_F (2.7 kohm and 39 pF, 105.3 ns), the time constant of the reconnection tail.

**Code polarity.** The signed code is constant between two successive crossings of any code bit. It is read at the midpoint of each such interval after the release, and wrong_polarity_ns adds up the intervals whose code is non-zero with the polarity opposite to the final `sign`. Crossings are interpolated, so a glitch is timed to within the bits' edge interpolation, not the time grid.

**MSB step.** Each record holds one rising edge of `m5` from code 0, with the sign already set. No other code bit may change from 40 ns before that edge (`--strobe-ns`) to the settled reading, the code must read +32 or -32 after it, and the output must move in the direction of the code (+32 raises outp - outn); otherwise the command fails. The output is the one-LO-period moving average of outp - outn, read at the `m5` edge, at the strobe (`--strobe-ns` after it), and at three instants spaced evenly over the second half of the time from the strobe to the settled reading (`--settled-ns` after the edge). The C_F tracking tail lasts about 100 ns and is still moving at the settled reading, so the final level is extrapolated from those three readings as the sum of a geometric series, third + d2 r / (1 - r) with r = d2 / d1. The readings start after the strobe because the fast loop has settled there. If the output moves by under 10 uV between the last two readings, or the two changes differ in sign, the last reading is taken as final. If the second change is as large as the first, the output is not settling and the command fails. The two records must hold one step of each sign.

**Step time constant.** `step_tau` takes the one-LO-period moving average of the output, which removes the LO ripple and leaves an exponential with the same time constant from one period after the step. The average is sampled at 400 points up to the next code change and fitted with vf + a exp(-t / tau) by separable least squares (the linear pair for each tau, then a golden-section search in log tau). The fit is repeated twice on the samples whose remaining error lies between 90% and 10% of the step, so that the slewing onset and the noisy tail carry no weight. The command prints tau_ns only when the MSB step exceeds 50 mV, and otherwise gives the reason on standard error. The end of the MSB trial is the first change of any code bit more than two LO periods after `m5` rises, because the bits set by one clock edge cross within a few bridge edges of each other.

**Loop gain.** Each loop is broken by a probe placed in series with the loop (`vprobe fwd ret dc 0 ac 1`) and a current source into the return node (`iprobe 0 ret dc 0 ac 0`). The voltage-injection run is written to `NAME_v.raw`. In the current-injection run the two AC magnitudes are exchanged, and the result is written to `NAME_i.raw`. Both files hold `v(fwd)`, `v(ret)` and `i(vprobe)` at the same frequencies. The loop gain follows Tian's method (Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability"). T is the return ratio, so the closed loop goes as 1 / (1 + T) and T is real and positive at low frequency in a negative-feedback loop. A phase beyond 135 deg at the lowest frequency is reported as a sign error. The phase margin is 180 deg plus the unwrapped phase of T where |T| crosses 1. The crossing is interpolated in log frequency, and the worst of several crossings is taken. A loop whose |T| never crosses 1 in the sweep is an error.

**Start-up.** The ramp ends where `v(vdd)` first reaches its last value within 0.01%, unless `--ramp-end-us` gives the time. The final value of the bias node (`v(xdut.xopen.xbias.nb)`) and of the output common mode ((outp + outn) / 2) is its mean over the hold window at the end of the run. Each signal is settled from the last time it enters a band of 1% of its final value or 5 mV, whichever is larger, and ready_us is the later of the two, counted from the ramp's end. A signal that is outside its band at the end of the run, or that enters it only inside the hold window, has not settled, and the command fails. A final bias voltage under `--bias-min-v` means that the constant-gm core never started, and is an error too.

**Pin impedance.** A phasor is the Fourier coefficient at the drive frequency over whole periods that end at the last time point, computed with the same interpolated trapezoidal integral as the averages. The differential pin current is half the difference of the currents through the two source resistors. For a tone exactly at the LO frequency the switching quad gives V = Z I + Z_i conj(I), so the two runs with the tone 90 deg apart are solved for Z and Z_i. A direct term with a negative real part means that the current was read with the wrong sign, and is an error, as is a pin load that is not capacitive.

**Static swing.** The DC sweep of differential current against outp - outn is sampled at 1024 points of a sine of each amplitude from 1/400 of the sweep's reach up to it, and transformed. The first amplitude at which the third harmonic reaches `--hd3-dbc` ends the search, interpolated in dB against the previous one. The swing is twice the fundamental there. The transfer must fall with rising current into vgp (the channel inverts), and a sweep that never reaches the limit is an error.

**Clock and latch timing.** Every rising crossing of the clk pin must be followed, before the clk pin falls again, by a rising crossing of the strobe and of the delayed clock, or the command fails. The first strobe edge only moves the latch from its operating point and is not timed. At every later one the differential input `v(tinp) - v(tinn)` is read at the strobe's crossing, must match exactly one `--input` level within 5 %, and its sign gives the decision due. The latch output must hold the opposite level at the strobe and cross in the due direction before the strobe falls again or the run ends. Each level must be decided in both directions.

**Worst case.** `worst(values, "max")`, `"min"` and `"abs"` return the largest value, the smallest value (a margin), or the value of largest magnitude with its sign.

## Raw files

`meas.raw` reads binary and ASCII raw files, real and complex, with any number of plots in one file. A plot is chosen by a part of its name, and by default the last plot is used. Vector names are matched without regard to case, and `v(outp)` matches `outp`, and `i(vdd)` matches `vdd#branch`. A file whose data is shorter or longer than its point count times its variable count is rejected.

## Tests

The tests run from the root with `python3 -m pytest -q tests` in under a minute. They write their own raw files with known answers and run three small ngspice decks in `tests/cases/`. These are an RC step, a resistor divider's thermal noise and a two-pole loop of ideal controlled sources. Ideal elements are used only in these test cases.
