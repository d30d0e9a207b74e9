# tune-null

tune-null is the I channel of a zero-IF 2.44 GHz IEEE 802.15.4 receiver front end on IHP SG13G2. An RF current from the LNA is commutated by a double-balanced NMOS switch quad into the virtual grounds of a fully differential transimpedance amplifier. At start-up a successive-approximation loop reads the sign of the TIA output with a StrongARM latch and trims a 7-bit signed current DAC at the virtual grounds until the static output offset, LO self-mixing included, is nulled. The code is then frozen and the channel receives. While the search runs, the 39 pF feedback capacitor is switched out and the OTA drops the switched part of its compensation capacitance, so that each trial settles within its clock period. Every DC current is the same in both modes, so the offset that is trimmed is the offset that the receiver has. After the last decision a catch-up slot of half a clock period lets the feedback capacitor follow the output before it reconnects. The Q channel is an identical instance.

Every device is sg13_lv MOS, cap_cmim or rppd, at 1.2 V (1.08 to 1.32 V) from -40 to 85 C. The search logic is SystemVerilog, simulated inside ngspice through d_cosim and Verilator, with kit buffer cells at the boundary.

The datasheet (`doc/datasheet.rst`) gives the ports, the two modes, the calibration sequence, the operating conditions and the electrical characteristics over corners and samples, with the main curves, the supply current by block and the area.

```
          ┌────────┐ rfqp ┌────────────┐ vgp ┌─────────────────────┐ outp
 rfp ─────┤ rf_cap ├──────┤ mixer_quad ├─────┤ tia                 ├───────┬──── outp
 rfn ─────┤        ├──────┤            ├─────┤ ota, cmfb, tia_fb,  ├───────┼──── outn
          └────────┘ rfqn └──▲──────▲──┘ vgn │ lvl_shift           │ outn  │
                             │      │        └──▲────────────▲─────┘       │
 lop ──[lo_buf]──────────────┘      │           │            │ cal   ┌─────┴─────┐
 lon ──[lo_buf]─────────────────────┘        [idac]          │       │ strongarm │
                                      sign, mag[5:0]         │       └─────┬─────┘
 clk ──[clk_buf]── strobe ─────────────────────────────────────────────────┤
          └─ clk_dly ──► [sar_trim] ─────────────────────────┘             │ cmp
 rst_n ────────────────►  (d_cosim) ◄──────────────────────────────────────┘
                             └──► done                   [bias] feeds every block
```

## Results

mixer_quad, ota and cmfb are drawn, and every bench simulates their extracted netlists (capacitance only). The other cells are schematics, with estimated wire loads on the nets that reach them. Unless a row says otherwise, the figures come from one full `signoff run signoff/tune_null.toml` (CI run on commit ed16d0f, see "CI time") at the four corners (typ, slow_hot, slow_cold, fast_cold) and in 10 mismatch samples at typ. The model rows come from the behavioural model, set against its own transistor run at each corner, and the logic rows from the RTL and the routed logic. `signoff run` writes the same table, for the run at hand, to `build/signoff/tune_null/spec/table.md`; it says "on the schematic" for every transistor row, because not every cell is drawn.

<!-- results table: written by make datasheet, edit datasheet/readme.py instead -->

The table is written by `make datasheet` (`python3 -m datasheet`) from the CI run on ed16d0f, the run behind the datasheet's tables.

| figure | limit | worst | range | status |
|---|---|---|---|---|
| residual offset after trim | -25 to 25 mV | -3.48 mV (slow_hot) | -3.48 to -3.22 mV, 1.72 to 2.39 mV before trim | met |
| residual offset, 10 mismatch samples | -25 to 25 mV | -8.82 mV (sample 3) | -8.82 to 4.97 mV, -67.9 to 101.3 mV before trim | met |
| offset 500 ns after a reset released just after a delayed clock edge, as a magnitude | 25 mV (project rows) | 9.31 mV (sample 3) | 3.77 to 5.51 mV over corners, 0.17 to 9.31 mV in the samples | met |
| residual at the MSB boundary, slow_cold, untrimmed +252.5 and -248.9 mV | -25 to 25 mV (project rows) | +4.03 mV | +4.03 and -0.65 mV, codes -28 and +28 | met |
| calibration time, reset released just after a delayed clock edge | 500 ns | 446.7 ns (slow_hot) | 444.1 to 446.7 ns | met |
| catch-up slot, `done` to the fall of `cal` | 20 to 30 ns (project row) | 24.2 ns (typ) | 24.2 to 24.4 ns | met |
| time at the opposite code polarity | 0 ns (project row) | 0 ns (typ) | 0 ns everywhere | met |
| supply current after calibration | 5.5 mA | 4.05 mA (typ) | judged at typ, 2.94 to 4.36 mA over corners | met |
| DC conversion gain, capacitor removed, over the differential EMF of the 200 ohm source | 18 to 24 dB | 21.85 dB (slow_cold) | 21.44 to 21.85 dB | met |
| HD3 at 600 mVpp, 1 MHz, extracted core | -45 dBc | -82.0 dBc (slow_hot) | -90.5 to -82.0 dBc | met |
| receive loop margin | 50 deg | 77.6 deg (fast_cold) | 77.6 to 86.4 deg | met |
| calibration loop margin, during the search | 45 deg | 53.9 deg (fast_cold) | 53.9 to 59.7 deg | met |
| catch-up loop margin, `cal` and `done` high | 45 deg (project row) | 49.2 deg (fast_cold) | 49.2 to 53.6 deg | met |
| CMFB margin, worst of receive, calibration and catch-up | 45 deg | 51.6 deg (fast_cold) | 51.6 to 61.2 deg | met |
| V-to-I servo margin | 45 deg | 92.3 deg (fast_cold) | 92.3 to 96.0 deg | met |
| overshoot of the OTA's local common-mode loop after a common-mode step, worse mode | 23 % (project row) | 17.4 % (fast_cold) | 7.6 to 17.4 %, calibration the worse mode at every corner | met |
| loaded DC gain of the OTA | 60 dB (project row) | 63.9 dB (slow_hot) | 63.9 to 71.4 dB | met |
| loaded DC gain at fast_cold moved to 1.08 V and 85 C | 60 dB (project row) | 61.4 dB | one case | met |
| MSB step, calibration mode, LO running | 270 to 370 mV (project row) | 279.2 mV (slow_hot) | 279.2 to 357.4 mV | met |
| MSB trial error at the strobe, 40 ns after the step | 2.5 mV (project row) | 3.19 mV (slow_hot) | 1.43 to 3.19 mV | missed at slow_hot after three attempts, pending |
| MSB trial error at fast_cold moved to 1.08 V and 85 C | 2.5 mV (project row) | 2.26 mV | both signs | met |
| output shift between modes at a fixed code, 10 samples | 3 mV (project row) | 0.0005 mV | under 0.001 mV | met |
| start-up after a 10 us supply ramp | 2 us | 0 us | settled as the ramp ends | met |
| calibration step time constant, LO running |  | 7.03 ns (slow_cold) | 4.25 to 7.03 ns | printed as tau_ns |
| output noise, 10 kHz to 1 MHz, .noise estimate with the switches biased on and the source at the quad | 0.3 mVrms (stretch) | 0.482 mVrms (slow_hot) | 0.360 to 0.482 mVrms | missed, pending |
| model DC conversion gain against its transistor run | 0.5 dB | 0.19 dB (slow_hot) | 0.11 to 0.19 dB | met |
| model draws within 25 mV after trim, 200 draws a corner | 99 % | 100 % | 100 % at every corner, no misses | met |
| latch clock to output, 10 uV input at the channel's output common mode | 1.6 ns (project row) | 1.339 ns (slow_cold) | 0.444 to 1.339 ns | met |
| clk_buf delay, clk pin to the strobe | 0.2 ns (project row) | 0.138 ns (slow_hot) | 0.063 to 0.138 ns | met |
| clk_buf delay, clk pin to the delayed clock, latest edge | 6.8 ns (project row) | 6.46 ns (slow_hot) | 3.97 to 6.46 ns | met |
| clk_buf delay, clk pin to the delayed clock, earliest edge | 3.7 ns (project row) | 3.95 ns (fast_cold) | 3.95 to 6.25 ns | met |
| failed checks of the self-checking search bench, RTL in Verilator | 0 | 0 of 1,479,763 | one run | met |
| unknown outputs after reset, RTL in Icarus | 0 | 0 | one run | met |
| routing and antenna violations after the stock flow | 0 | 0 | one run | met |
| setup slack, worse of the slow and fast Liberty corners, 5 % derate | 0 ns | 1.095 ns (slow) | 1.095 and 1.580 ns | met |
| hold slack, worse of the two corners | 0 ns | 0.131 ns (fast) | 0.131 and 0.311 ns | met |

<!-- end of the results table -->

![calibration at typ](doc/datasheet_calibration.png)

The plot is the calibration transient at typ with the extracted core, written by `make datasheet` from the CI run on ed16d0f. The untrimmed offset is small and positive, so the search takes the negative sign, tries every bit and ends at code 0; the half unit then moves the output by half a step.

Outside CI, `make crossed` runs the short benches at four crossings of process, supply, temperature and passives, and the loop and step benches also at each crossing moved to 1.08 V and 85 C ("Crossed corners" in `doc/`). `make rfamp` runs the self-mixing cases at typ at a tighter solver tolerance ("Self-mixing cases"). Both record misses as well as passes; the misses at the crossings are in the pending list.

### Model

The model bench (`model/`, bench `model`) runs its own block simulations at the corner and then the model. Its DAC run comes first, and the operating point of that run at code 0 in calibration mode with the LO held gives the virtual-ground level and the output common mode (`vg_mv`, `out_cm_mv`), at which the feedback network, the latch, the quad, rf_cap and the LO buffers are run. The gain part solves one side of the running quad over one LO period, with each switch's conductance taken from its gate waveform, rf_cap and the RF-node capacitance in series with the 200 ohm source, R_F at the corner and the loop's finite gain. The search part runs the search logic over 200 fixed-seed draws with the measured DAC steps, the calibration loop's settling and tracking tail, the latch's trip-point spread and noise, the untrimmed offset formed as the OTA's input offset times the running LO's noise gain plus the current offsets through R_F, and the mode shift. The latch search takes each decision from the StrongARM's outputs, and a read at which they are less than half the supply apart fails the bench. The channel and latch draws and the 200 search draws have fixed seeds of their own at each corner. The transistor gain is the gain bench's stimulus and settings in three phases of 40 ns. The latch noise is an estimate from `.noise`. The figures below are from the model bench in the CI run on ed16d0f.

| corner | R_F | R_on | noise gain | gain, model | gain, transistors (3 x 40 ns) | error | untrimmed offset, sigma | trip point, sigma | yield | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 2701 ohm | 34.1 ohm | 20.9 | 21.91 dB | 21.77 dB | 0.14 dB | 34.3 mV | 2.46 mV | 100 % | 3.9 min |
| slow_hot | 2992 ohm | 50.3 ohm | 20.1 | 21.81 dB | 21.62 dB | 0.19 dB | 29.1 mV | 2.58 mV | 100 % | 3.5 min |
| slow_cold | 2941 ohm | 47.4 ohm | 20.0 | 21.92 dB | 21.78 dB | 0.14 dB | 40.6 mV | 1.77 mV | 100 % | 3.4 min |
| fast_cold | 2419 ohm | 25.3 ohm | 20.1 | 21.53 dB | 21.42 dB | 0.11 dB | 33.0 mV | 2.81 mV | 100 % | 3.1 min |

The model also predicts the residuals of the 10 transistor mismatch samples from their offsets before trim, with the parameters of the same run at typ (`python3 -m model.compare` on that run's values and model output, which `make model-compare` does after a model run of its own). It ends at the transistors' code in 7 of the 10 samples, where its residuals are within 3.87 mV of theirs. In samples 4 and 7 it ends one step away and in sample 8 with the other sign, and there the two differ by 4.0 to 9.9 mV. A code of -0 or +0 is code 0 with the sign bit set or clear, which sets the half unit's direction.

| sample | before trim | model code | model residual | transistor code | transistor residual |
|---|---|---|---|---|---|
| 1 | -32.27 mV | +3 | 2.44 mV | +3 | 1.53 mV |
| 2 | 4.39 mV | -0 | -0.70 mV | -0 | 0.53 mV |
| 3 | 0.14 mV | -0 | -4.95 mV | -0 | -8.82 mV |
| 4 | 24.52 mV | -2 | -0.41 mV | -1 | 3.60 mV |
| 5 | -16.66 mV | +1 | -1.79 mV | +1 | -2.19 mV |
| 6 | 101.28 mV | -10 | -3.01 mV | -10 | -0.05 mV |
| 7 | -40.27 mV | +3 | -5.56 mV | +4 | 4.34 mV |
| 8 | 0.13 mV | -0 | -4.96 mV | +0 | 4.97 mV |
| 9 | -67.94 mV | +6 | -3.48 mV | +6 | -5.95 mV |
| 10 | -19.63 mV | +1 | -4.76 mV | +1 | -4.97 mV |

At typ the untrimmed offsets of the model's 30 channel draws have a sigma of 34.3 mV and run from -58.9 to 72.9 mV, beside -67.9 to 101.3 mV before trim in the 10 transistor samples.

### Logic

`logic/` holds the search testbench (Verilator), the reset test (Icarus) and the stock-flow script, described in `logic/README.md`. The flow places and routes `sar_trim` in 1,344 um2 of standard cells and gives 28.5 uW at typ with the tools' default switching activity, about 24 uA from 1.2 V, which the transistor supply current does not contain.

The search bench compares every output with a reference model of the search one picosecond after every edge of the logic clock, during the search and for four periods after `done`. The `timing` bench measures clk_buf's delays from the clk pin and the latch's clock-to-output at the four corners. The SDC's window for `cmp` is set from it, and the d_cosim delay from the routed logic's latest clock-to-output (0.82 ns, slow Liberty corner).

### Drawn cells

mixer_quad, ota and cmfb are drawn by `layout/draw.py` from the kit's PCells, each with its own configuration (`signoff/mixer_quad.toml`, `signoff/ota.toml`, `signoff/cmfb.toml`) whose `signoff run` checks DRC with the kit's KLayout deck, LVS with Magic and netgen, and one row on the block alone, simulated on its extracted netlist at the four corners. The channel's benches simulate the three extracted netlists, capacitance only, with their parallel fingers merged by `extract/merge.py`. Every other cell is still a schematic. The figures are from the cells' own `signoff run` in the CI run on ed16d0f.

| cell | area | wiring | row | extracted, four corners |
|---|---|---|---|---|
| mixer_quad | 333 um2 | 43 fF | on-resistance of one switch at the TIA's virtual ground, at most 90 ohm | 23.5 to 51.0 ohm |
| ota | 16,632 um2 | 618 fF | loaded DC gain with R_F, the level shift and the latch as its load, at least 60 dB | 66.3 to 71.4 dB |
| cmfb | 2,214 um2 | 88 fF | bandwidth from the virtual grounds' common mode to the output-stage current, at least 40 MHz | 43.3 to 55.1 MHz |

The quad is one row of eight half-switches in the order m1 m2 m3 m4 m4 m3 m2 m1 between dummies. The OTA's input pair is ABBA three times between dummies, and its loads and second stage are interdigitated, one tap ring to a row. Each CMFB pair is common-centroid, with the two tails about the reference. The pictures are `doc/layout_mixer_quad.png`, `doc/layout_ota.png` and `doc/layout_cmfb.png`, rendered by `make layout-png`.

![mixer quad](doc/layout_mixer_quad.png)

### CI time

The CI run on ed16d0f took 214.3 CPU-minutes in 33 minutes on 8 cores of an Intel Xeon Processor at 2.00 GHz, which `.ci/run` prints at its end. On a two-core machine of the same speed that is about 107 minutes, against the limit of 120. The split below gives the model bench's own CPU figure (`cpu_min`, printed by each run) and divides the rest of the total, the tests and the build included, over the other benches by the wall time of their run folders.

| item | runs | CPU-minutes | budget |
|---|---|---|---|
| calibrate (4 corners, 10 samples, 2 boundary rows) | 16 | 135.5 | 85 |
| step | 5 | 30.7 | 28 |
| gain | 4 | 9.5 | 14 |
| model at four corners, and the rerun of its fault | 8 | 25.9 | 12 |
| loop with the rerun of its fault, startup, hd3, modes, noise, timing, the three drawn cells, logic and flow, tests and build | | 12.8 | 11 |
| total | | 214.3 | 150 |

The step bench now runs on a fixed 12 ps grid at `reltol=5e-3` (8 ps at 1.32 V), the gain bench at `reltol=5e-3` with a 20 ps step, and the model's block runs skip their failing first Newton attempt. Each change was checked against the setting it replaced, side by side, and cut the step and gain runs to about half and a model run by about a third (failure notes "CI time on two cores" and "Model bench cost"). The calibrate runs found no saving: every coarser step or looser tolerance tried moved the residual or saved nothing, and the run at fast_cold now takes a 10 ps step, because the 20 ps step read its offsets 0.65 to 0.73 mV high against 10 and 5 ps runs. The budget of 150 CPU-minutes is missed, and the total moves with the machine's speed on the day (212 to 305 CPU-minutes for the same simulations on this Xeon before these changes), so a slower two-core machine would pass 120 minutes. This stands in the pending list.

Rows that are not met yet, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Use

Two commands do all the set-up on a fresh machine from a clone:

| command | what it does |
|---|---|
| `make calibrate` | the main job: installs the Python packages, builds the d_cosim library, calibrates the whole channel at typ, prints its progress every 5 % of the simulated 740 ns, then the offset before and after, the code and the time, and writes `build/calibrate_typ.png` |
| `make test` | installs and builds the same, then runs the measurement tests (`python3 -m pytest -q tests`) |

`make gds` draws mixer_quad, ota and cmfb into `build/gds/`, `make extracted` writes their extracted netlists with the parallel fingers merged (`build/extracted/`), and `make layout-png` renders the pictures in `doc/`. `make signoff` runs the whole sign-off, as CI does. `make sizing` writes the gm/ID tables that the device sizes come from (`build/sizing/gmid_<corner>.csv`), and `make benches` runs gain, hd3, noise, startup, loop and modes at one corner (`CORNER=slow_cold`). `make crossed` and `make rfamp` run the recorded cases outside CI. `make model` runs the model bench at one corner (`MODEL_CORNER=typ`), and `make model-compare` sets the model's residuals beside those of the mismatch samples in a full run's `spec/values.csv`. `make logic-bench` runs the search bench and the reset test, and `make flow` the stock flow (`logic/README.md`). `make integration` runs the integrator's benches (rf_pins, clk_pin and baseband) at the four corners outside CI, through `signoff/integration/integration.toml`, in about 2 CPU-minutes a corner. `make datasheet` runs it first, then writes the datasheet's plots and tables into `doc/` and the results table of this README from a whole sign-off run in `build/` (or in `DATASHEET_BUILD`), after one more calibrate run at typ with a 0 V source in each block's supply, which takes about 7 CPU-minutes.

`make calibrate` took 7 minutes 41 seconds (462 CPU-seconds, one ngspice thread) on a3ed892 on the 8-core Intel Xeon at 2.00 GHz of the CI runs, while other runs loaded the machine, and printed a residual of -3.03 mV at code 0 after 445.1 ns.

The project needs the sign-off command `signoff`, ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with its stock flow at `$FLOW_HOME`, the ihp-sg13g2 kit under `$PDK_ROOT`, and `$PYTHON_EXE`, a Python with KLayout's `klayout` module, into which the build installs gdstk from the package index. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Ports

| pin | direction | description |
|---|---|---|
| rfp, rfn | in | RF current from the LNA, AC-coupled inside |
| lop, lon | in | 2.44 GHz differential square LO, 0 to vdd |
| clk | in | 20 MHz calibration clock |
| rst_n | in | low holds the search in reset with code 0 and `cal` high; its release starts calibration |
| outp, outn | out | baseband output to the channel filter |
| done | out | code frozen; `cal` falls and the channel receives half a clock period later |
| vdd, vss | supply | 1.2 V |

`channel` has the same analog pins plus `cal`, `done`, `sign`, `m5` to `m0`, the strobe and `cmp`, so that benches can set the mode, the catch-up slot and the code without the logic. `channel_open` also brings out the three loops (TIA outputs, CMFB output, servo gate) for the loop bench.

## Files

| folder | contents |
|---|---|
| `spice/` | one leaf cell a file (lo_buf, mixer_quad, rf_cap, ota, cmfb, tia_fb, lvl_shift, idac, strongarm, clk_buf, bias) and the levels tia, channel, sar_logic and tune_null |
| `rtl/` | `sar_trim.sv` and its d_cosim wrapper |
| `logic/` | the search testbench, the reset test, the flow's configuration, SDC and scripts |
| `model/` | the behavioural model, its command bench and the block runs that feed it |
| `datasheet/` | the generator of the datasheet's plots and tables, the supply-by-block run and the area estimate |
| `benches/` | ngspice decks: calibrate, step, step_op, gain, hd3, loop, modes, noise, startup, timing, `include/` with the pieces they share, `integration/` with the integrator's benches, and `model/` with the model's block runs |
| `meas/` | measurement code that the benches run on their raw files |
| `sizing/` | the gm/ID sweep |
| `layout/` | `draw.py`, which draws the three cells from the kit's PCells, and its requirements |
| `extract/` | `merge.py`, which merges the parallel fingers of Magic's extracted netlists |
| `signoff/` | the sign-off configurations (the channel and the three drawn cells), the copies of the locked limits, the pending list, `crossed/` for the crossed corners and `integration/` for the integrator's benches |
| `doc/` | the datasheet with its generated tables and plots, the design review table, the crossed corners and self-mixing results, and one note for each design failure met |
| `tests/` | measurement tests, their cases, and `faults/` with the planted faults |
