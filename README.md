# tune-null

tune-null is the I channel of a zero-IF 2.44 GHz IEEE 802.15.4 receiver front end on IHP SG13G2. An RF current from the LNA is commutated by a double-balanced NMOS switch quad into the virtual grounds of a fully differential transimpedance amplifier. At start-up a successive-approximation loop reads the sign of the TIA output with a StrongARM latch and trims a 7-bit signed current DAC at the virtual grounds until the static output offset, LO self-mixing included, is nulled. The code is then frozen and the channel receives. While the search runs, the 39 pF feedback capacitor is switched out and the OTA drops the switched part of its compensation capacitance, so that each trial settles within its clock period. Every DC current is the same in both modes, so the offset that is trimmed is the offset that the receiver has. After the last decision a catch-up slot of half a clock period lets the feedback capacitor follow the output before it reconnects. The Q channel is an identical instance.

Every device is sg13_lv MOS, cap_cmim or rppd, at 1.2 V (1.08 to 1.32 V) from -40 to 85 C. The search logic is SystemVerilog, simulated inside ngspice through d_cosim and Verilator, with kit buffer cells at the boundary.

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

mixer_quad, ota and cmfb are drawn, and every bench simulates their extracted netlists (capacitance only). The other cells are schematics, with estimated wire loads on the nets that reach them, and the behavioural model is not built. Unless a row says otherwise, the figures come from one full `signoff run signoff/tune_null.toml` (the CI run of this revision) at the four corners (typ, slow_hot, slow_cold, fast_cold) and in 10 mismatch samples at typ. `signoff run` writes the same table, for the run at hand, to `build/signoff/tune_null/spec/table.md`; it says "on the schematic" for every row, because not every cell is drawn.

| figure | limit | worst | range | status |
|---|---|---|---|---|
| residual offset after trim | -25 to 25 mV | -3.20 mV (fast_cold) | -3.20 to -2.91 mV, 1.71 to 2.53 mV before trim | met |
| residual offset, 10 mismatch samples | -25 to 25 mV | -6.41 mV (sample 8) | -6.41 to 3.44 mV, -69.8 to 107.2 mV before trim | met |
| offset 500 ns after a reset released just after a delayed clock edge, as a magnitude | 25 mV (project rows) | 7.37 mV (sample 9) | 2.90 to 4.09 mV over corners, 0.24 to 7.37 mV in the samples | met |
| residual at the MSB boundary, slow_cold, untrimmed +252.3 and -248.8 mV | -25 to 25 mV (project rows) | +3.72 mV | +3.72 and -0.43 mV, codes -28 and +28 | met |
| calibration time, reset released just after a delayed clock edge | 500 ns | 445.8 ns (slow_hot) | 443.2 to 445.8 ns | met |
| catch-up slot, `done` to the fall of `cal` | 20 to 30 ns (project row) | 24.3 ns (typ) | 24.3 to 24.5 ns | met |
| time at the opposite code polarity | 0 ns (project row) | 0 ns | 0 ns at every corner and sample | met |
| supply current after calibration | 5.5 mA | 4.05 mA (typ) | typ only; 2.94 to 4.37 mA over corners | met |
| DC conversion gain, capacitor removed | 18 to 24 dB | 21.43 dB (fast_cold) | 21.43 to 21.88 dB | met |
| HD3 at 600 mVpp, 1 MHz, extracted core | -45 dBc | -82.0 dBc (slow_hot) | -90.5 to -82.0 dBc | met |
| receive loop margin | 50 deg | 77.6 deg (fast_cold) | 77.6 to 86.4 deg | met |
| calibration loop margin | 45 deg | 54.0 deg (fast_cold) | 54.0 to 59.8 deg | met |
| CMFB margin, worse mode | 45 deg | 57.3 deg (fast_cold) | 57.3 to 66.9 deg | met |
| V-to-I servo margin | 45 deg | 92.3 deg (fast_cold) | 92.3 to 96.0 deg | met |
| loaded DC gain of the OTA | 60 dB (project row) | 63.9 dB (slow_hot) | 63.9 to 71.4 dB | met |
| loaded DC gain at fast_cold moved to 1.08 V and 85 C | 60 dB (project row) | 61.4 dB | one case | met |
| MSB step, calibration mode, LO running | 270 to 370 mV (project row) | 279.2 mV (slow_hot) | 279.2 to 357.4 mV | met |
| MSB trial error at the strobe, 40 ns after the step | 2.5 mV (project row) | 3.21 mV (slow_hot) | 1.43 to 3.21 mV | missed at slow_hot after three attempts, pending |
| MSB trial error at fast_cold moved to 1.08 V and 85 C | 2.5 mV (project row) | 2.27 mV | 2.26 and 2.27 mV | met |
| output shift between modes at a fixed code, 10 samples | 3 mV (project row) | 0.0005 mV | under 0.001 mV | met |
| start-up after a 10 us supply ramp | 2 us | 0 us | settled as the ramp ends | met |
| calibration step time constant, LO running | | 7.07 ns (slow_cold) | 4.26 to 7.07 ns | printed as tau_ns |
| output noise, 10 kHz to 1 MHz, .noise estimate with the switches biased on and the source at the quad | 0.3 mVrms (stretch) | 0.482 mVrms (slow_hot) | 0.360 to 0.482 mVrms | missed, pending |
| model gain error, model yield | 0.5 dB, 99 % | | | not built, pending |
| logic bench, reset test, flow | 0 failures, 0 unknowns, 0 violations, slack 0 | | | not built, pending |

![calibration at typ](doc/calibrate_typ.png)

The plot is the calibration transient at typ with the extracted core, written by `make calibrate` on this revision and copied into `doc/`. The untrimmed offset is near zero, so the search tries every bit and ends at code 0; the half unit then moves the output by half a step.

Outside CI, `make crossed` runs the short benches at four crossings of process, supply, temperature and passives, and the loop and step benches also at each crossing moved to 1.08 V and 85 C ("Crossed corners" in `doc/`). `make rfamp` runs the self-mixing cases at typ at a tighter solver tolerance ("Self-mixing cases"). Both record misses as well as passes; the misses at the crossings are in the pending list.

### Drawn cells

mixer_quad, ota and cmfb are drawn by `layout/draw.py` from the kit's PCells, each with its own configuration (`signoff/mixer_quad.toml`, `signoff/ota.toml`, `signoff/cmfb.toml`) whose `signoff run` checks DRC with the kit's KLayout deck, LVS with Magic and netgen, and one row on the block alone, simulated on its extracted netlist at the four corners. The channel's benches simulate the three extracted netlists, capacitance only, with their parallel fingers merged by `extract/merge.py`. Every other cell is still a schematic. The figures are from the cells' own `signoff run` in the CI run of this revision.

| cell | area | wiring | row | extracted, four corners |
|---|---|---|---|---|
| mixer_quad | 333 um2 | 43 fF | on-resistance of one switch at the TIA's virtual ground, at most 90 ohm | 23.5 to 51.0 ohm |
| ota | 16,632 um2 | 618 fF | loaded DC gain with R_F, the level shift and the latch as its load, at least 60 dB | 66.3 to 71.4 dB |
| cmfb | 2,214 um2 | 88 fF | bandwidth from the virtual grounds' common mode to the output-stage current, at least 40 MHz | 43.3 to 55.1 MHz |

The quad is one row of eight half-switches in the order m1 m2 m3 m4 m4 m3 m2 m1 between dummies. The OTA's input pair is ABBA three times between dummies, and its loads and second stage are interdigitated, one tap ring to a row. Each CMFB pair is common-centroid, with the two tails about the reference. The pictures are `doc/layout_mixer_quad.png`, `doc/layout_ota.png` and `doc/layout_cmfb.png`, rendered by `make layout-png`.

![mixer quad](doc/layout_mixer_quad.png)

### CI time

The CI run of this revision (commit 96b0250; the commits after it change only documents, the pending list and the calibration plot) took 43 minutes on 8 cores of an Intel Xeon Processor at 2.00 GHz, 292.1 CPU-minutes in all; `.ci/run` prints both at its end. The 16 calibrate runs are most of it, each 80 ns longer for the mismatch samples' reconnection tail (failure note "Reconnection tail in the mismatch samples"), and the step bench runs at a tighter tolerance, now at five corner cases with the crossing row at fast_cold moved to 1.08 V and 85 C. On a 2-core machine the same work would take about 146 minutes, over CI's 120-minute limit. Side by side on this machine, both at slow_cold on one thread, one calibrate run took 10.5 CPU-minutes against 29.8 for the first cut. The failure note "Calibrate run time" gives the levers and the check against a tight-tolerance run.

Rows that are not met yet, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Use

Two commands do all the set-up on a fresh machine from a clone:

| command | what it does |
|---|---|
| `make calibrate` | the main job: installs the Python packages, builds the d_cosim library, calibrates the whole channel at typ, prints the offset before and after, the code and the time, and writes `build/calibrate_typ.png` |
| `make test` | installs and builds the same, then runs the measurement tests (`python3 -m pytest -q tests`) |

`make gds` draws mixer_quad, ota and cmfb into `build/gds/`, `make extracted` writes their extracted netlists with the parallel fingers merged (`build/extracted/`), and `make layout-png` renders the pictures in `doc/`. `make signoff` runs the whole sign-off, as CI does. `make sizing` writes the gm/ID tables that the device sizes come from (`build/sizing/gmid_<corner>.csv`), and `make benches` runs gain, hd3, noise, startup, loop and modes at one corner (`CORNER=slow_cold`). `make crossed` and `make rfamp` run the recorded cases outside CI.

The project needs the sign-off command `signoff`, ngspice 45 with d_cosim, Verilator, the ihp-sg13g2 kit under `$PDK_ROOT`, and `$PYTHON_EXE`, a Python with KLayout's `klayout` module, into which the build installs gdstk from the package index. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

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
| `benches/` | ngspice decks: calibrate, step, step_op, gain, hd3, loop, modes, noise, startup, and `include/` with the pieces they share |
| `meas/` | measurement code that the benches run on their raw files |
| `sizing/` | the gm/ID sweep |
| `layout/` | `draw.py`, which draws the three cells from the kit's PCells, and its requirements |
| `extract/` | `merge.py`, which merges the parallel fingers of Magic's extracted netlists |
| `signoff/` | the sign-off configurations (the channel and the three drawn cells), the copies of the locked limits, the pending list, and `crossed/` for the crossed corners |
| `doc/` | the design review table, the crossed corners and self-mixing results, and one note for each design failure met |
| `tests/` | measurement tests, their cases, and `faults/` with the planted faults |
