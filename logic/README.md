# Logic checks

`rtl/sar_trim.sv` is checked by two command benches of `signoff/tune_null.toml`, each with `no_corners` and its rows at typ. `logic` runs a self-checking Verilator testbench of the search and an Icarus reset test, and `flow` takes the module through the kit's stock OpenROAD flow. Both print figures as `name = number` lines and exit with status 1, with a message on standard error, when a tool is missing, a step fails or a report cannot be read.

| command | make target | prints |
|---|---|---|
| `python3 -m logic.bench` | `make logic-bench` | failures, checks, unknown_outputs, cpu_s |
| `python3 -m logic.flow` | `make flow` | violations, setup_slack_ns, hold_slack_ns, area_um2, power_uw, cpu_s |

Each works in `$SIGNOFF_DIR/logic` or `$SIGNOFF_DIR/flow` under signoff, otherwise in `build/logic_bench` or `build/flow`, or in the folder given with `--dir`, and empties it first. `cpu_s` is the CPU time of the tools that the command ran. `logic.bench` takes `--rtl` for another copy of the module, which the tests use for their deliberate bugs.

## Search testbench

`sar_trim_tb.sv` places `sar_trim` in a model of the channel. The latch strobes on the rising edge of `clk` while `strobe_en` is high and decides 0.5 ns later on the sign of the untrimmed offset, plus the DAC output of the present code, plus a latch offset. The DAC has nominal binary steps of 10 mV, negative for `sign` high, and adds the half unit while `done` is high. The logic runs on a copy of the clock delayed by 5 ns.

A reference model of the search runs beside the module on the same edges. It takes the sign on the second rising edge after the release, sets the MSB on the third, decides one bit on each of the next six, raises `done` and lowers `strobe_en` on the ninth, and lowers `cal` on the falling edge after that. Each decision is made from the model's own code, so an error in the module cannot lead the model. `rst_n` falling returns the model to its reset state at once.

Every untrimmed offset from -700 to +700 mV in 2.5 mV steps is run with latch offsets of +1.3 and -1.3 mV, and with the reset released at 20 phases of the period, each half a phase step away from the clock edges. Each case first releases the reset and asserts it again a quarter or three quarters of a period after one of the rising edges 1 to 9, which covers every edge of the search and the falling edge that lowers `cal`. It then releases the reset for a full search and watches the outputs for four periods after `done`. The checks of each case are:

| check | expected |
|---|---|
| every output (`done`, `cal`, `strobe_en`, `sign`, `mag`) 1 ps after every rising and falling edge of the logic clock, with `rst_n` high or low | the reference model's outputs after that edge |
| every change of an output | on an edge of the logic clock or at the fall of `rst_n` |
| outputs 1 ps after the reset is asserted in mid-search and four periods after `done` | `done` 0, `cal` 1, `strobe_en` 1, `sign` 0, `mag` 0 |
| final code | the code that a separate binary search of the total offset gives |
| rising edges of the logic clock from the release to `done` | 9 |
| fall of `strobe_en` | at the rise of `done` |
| fall of `cal` | on the falling edge after the rise of `done` |
| code four periods after `done` | unchanged |
| code polarity while `rst_n` is high | never opposite to the final sign, and the sign never switches on an edge on which the magnitude is or becomes nonzero |

The sign flop is cleared by `rst_n` itself and the magnitude by the synchronised reset a flop delay later, so the polarity is not judged while `rst_n` is low. A run makes 1,479,763 checks.

Two deliberate test bugs are applied to copies of the RTL by `tests/test_logic.py`, and the bench must report failures on each. In `tests/cases/sar_cal_toggle.patch` the receive flop toggles on every falling edge after `done`, so `cal` switches C_F at 10 MHz in receive. The search bench as it stood before the reference model passed it with 0 failures of 179,520 checks, and it now gives 112,200. The planted fault `sar_sync_bypass` (`tests/faults/`) gives 700,117.

## Reset test

`sar_trim_reset_tb.sv` runs in Icarus, where every register starts unknown. `cmp` is unknown throughout. `rst_n` is first held low for two periods before the clock has ever run, and each of the ten output bits is compared with 0 and 1. The clock is then started with `rst_n` still low for two periods, and the outputs are compared again. The reset is released for four periods and asserted for two more. Last, the reset is released for four more periods, the clock is stopped high in mid-search, and the reset is asserted with the clock stopped. `unknown_outputs` counts the bits that are neither 0 nor 1 at each of the four comparisons.

Every flop of `sar_trim` has an asynchronous reset, so no output needs a clock edge to become known. The synchroniser and the sign flop are cleared by `rst_n`, and the phase, magnitude and `done` flops and the falling-edge flop behind `cal` by the synchronised reset, which falls with `rst_n`. `tests/cases/sar_receive_no_reset.patch` removes the reset of the flop behind `cal`, and the test counts `cal` unknown in the first comparison, where the clock has not run. With the clock running, that flop would take the 0 that the reset holds on `done` and would not be counted.

## Flow

`config.mk` takes `sar_trim` through the flow of `$FLOW_HOME` on ihp-sg13g2 with sg13g2_stdcell, in a 140 um die with a 100 um core for the power ring. The flow repairs both Liberty corners (CORNERS = slow fast, 1.08 V 125 C and 1.32 V -40 C) with a hold margin of 0.1 ns. The clock tree uses clusters of 8 sinks at most, because of the library's fanout limit, and a buffer distance of 100 um. Timing repair after the tree runs in `post_cts.tcl` on the constraints read again with the propagated clock. The routing tracks follow the cells' grid (`make_tracks.tcl`), global routing has a layer adjustment of 0.3 (`fastroute.tcl`), and the fill cells leave out decaps, which break rule M1.b. Yosys runs with TMPDIR=/tmp, and the flow with NUM_CORES=2 and OR_SEED=1.

`sar_trim.sdc` sets a 50 ns clock on `clk` and a 5 % derate on every delay. The constraints come from the analog timing that the `timing` bench measures at the four corners (see "Analog timing" below):

| port | constraint | reason |
|---|---|---|
| `cmp` | input delay 43.2 ns (min) to 48.1 ns (max) on `clk` | the strobe follows the analog clock by at most 0.2 ns and the latch resolves a 10 uV input at most 1.6 ns after the strobe, while the logic's clock follows the analog clock by 3.7 to 6.8 ns, so `cmp` settles at least 1.9 ns before the sampling edge |
| `rst_n` | false path | asynchronous, through the synchroniser and the sign flop's clear |
| outputs | output delay 0, 5 fF load | the kit buffers at the analog pins take the rest of the period; `cal` leaves a falling-edge flop and has the half period |

The hold-side input delay takes the strobe and the latch as instantaneous, which is conservative.

`report.tcl` reads the final database, its SDC and its extracted parasitics with one Liberty corner at a time, as sign-off does. The slow and fast sessions give the worst setup and hold slack, and the typical session gives the power, the standard-cell area, the antenna check and a DRC check of the routed design by the detailed router. `violations` is the number of DRC violations plus the nets with antenna violations, and the slacks are the worse of the two corners. The power is at typ with the tools' default switching activity and the clock at 20 MHz. Each session also reports the arrival at every output from the clock pin, clock tree and derate included, and the clock tree's latency.

With the window above, `make flow` gave 0 violations, 1.095 ns of setup slack (slow corner, 1.580 ns at fast) and 0.131 ns of hold slack (fast corner, 0.311 ns at slow), against 2.095 and 0.131 ns with the former window of 47.1 ns. The netlist, the 1,344 um2 and the 28.5 uW did not change. The routed clock-to-output is:

| Liberty corner | clock tree latency | clock pin to `mag`, `sign`, `done`, `strobe_en` | clock pin to `cal`, after the falling edge |
|---|---|---|---|
| slow, 1.08 V 125 C | 0.27 to 0.31 ns | 0.65 to 0.82 ns | 0.66 to 0.73 ns |
| typ, 1.20 V 25 C | 0.17 to 0.19 ns | 0.41 to 0.51 ns | 0.42 to 0.47 ns |
| fast, 1.32 V -40 C | 0.12 to 0.13 ns | 0.28 to 0.34 ns | 0.28 to 0.31 ns |

The d_cosim instance in `spice/sar_logic.spice` delays every output by 0.82 ns, the latest of these, because a later code change leaves each trial less time to settle before the strobe.

## Analog timing

The `timing` bench (`benches/timing.sp`, measured by `meas.timing`) drives `clk_buf` from the clk pin through 50 ohm with 30 ps edges, as the calibrate bench does, with the strobe loaded by a StrongARM latch and 20 fF and the delayed clock by the logic's input buffer and 10 fF. The latch's inputs sit at the channel's output common mode, read from an operating point of the channel in calibration mode at code 0 at the same corner, and its output drives the logic's input buffer and 10 fF. The input is stepped while the strobe is low through -1 mV, +10 uV, -10 uV, +1 mV and -1 mV, so that every decision after the first changes the output. The figures below are from `signoff sim` at the four corners on the schematic, and the bench's four project rows hold them to the SDC's window.

| corner | common mode | clk pin to strobe | clk pin to delayed clock | latch, 10 uV | latch, 1 mV | `cmp` ahead of the logic's clock |
|---|---|---|---|---|---|---|
| typ | 0.611 V | 0.091 ns | 4.98 to 5.05 ns | 0.706 ns | 0.456 ns | 4.18 ns |
| slow_hot | 0.519 V | 0.138 ns | 6.25 to 6.46 ns | 1.223 ns | 0.787 ns | 4.89 ns |
| slow_cold | 0.495 V | 0.134 ns | 6.09 to 6.27 ns | 1.339 ns | 0.912 ns | 4.61 ns |
| fast_cold | 0.701 V | 0.063 ns | 3.95 to 3.97 ns | 0.444 ns | 0.292 ns | 3.44 ns |

The later delayed-clock figure of each corner is the first edge, which starts from the operating point with the delay line's RC fully charged, and the earlier one is that of every edge after a whole period. The latch delay is the later of its rising and falling decisions. A 10 uV decision is sensitive to the solver, so the deck runs at `reltol=1e-5`. At slow_cold it gave 1.339 ns, where the same deck at a 10 ps maximum step gave 1.351 ns, and a 200 ps step at the default tolerance decided a 10 uV input wrongly. Each corner costs 6.4 to 7.4 CPU-seconds of ngspice and 0.7 to 0.8 of `meas.timing`, run alone, and 11.8 to 14.8 for the whole `signoff sim`, which also extracts the three drawn cells.

