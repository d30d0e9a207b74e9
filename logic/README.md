# Logic checks

`rtl/sar_trim.sv` is checked by two command benches of `signoff/tune_null.toml`, each with `no_corners` and its rows at typ. `logic` runs a self-checking Verilator testbench of the search and an Icarus reset test, and `flow` takes the module through the kit's stock OpenROAD flow. Both print figures as `name = number` lines and exit with status 1, with a message on standard error, when a tool is missing, a step fails or a report cannot be read.

| command | make target | prints |
|---|---|---|
| `python3 -m logic.bench` | `make logic-bench` | failures, checks, unknown_outputs, cpu_s |
| `python3 -m logic.flow` | `make flow` | violations, setup_slack_ns, hold_slack_ns, area_um2, power_uw, cpu_s |

Each works in `$SIGNOFF_DIR/logic` or `$SIGNOFF_DIR/flow` under signoff, otherwise in `build/logic_bench` or `build/flow`, or in the folder given with `--dir`, and empties it first. `cpu_s` is the CPU time of the tools that the command ran.

## Search testbench

`sar_trim_tb.sv` places `sar_trim` in a model of the channel. The latch strobes on the rising edge of `clk` while `strobe_en` is high and decides 0.5 ns later on the sign of the untrimmed offset, plus the DAC output of the present code, plus a latch offset. The DAC has nominal binary steps of 10 mV, negative for `sign` high, and adds the half unit while `done` is high. The logic runs on a copy of the clock delayed by 5 ns.

Every untrimmed offset from -700 to +700 mV in 2.5 mV steps is run with latch offsets of +1.3 and -1.3 mV, and with the reset released at 20 phases of the period, each half a phase step away from the clock edges. Each case first releases the reset, asserts it again 3 to 8 edges into the search, and then releases it for a full search. The checks of each case are:

| check | expected |
|---|---|
| outputs 1 ps after the reset is asserted in mid-search and after `done` | `done` 0, `cal` 1, `strobe_en` 1, `sign` 0, `mag` 0 |
| final code | the code that a separate binary search of the total offset gives |
| rising edges of the logic clock from the release to `done` | 9 |
| fall of `strobe_en` | at the rise of `done` |
| fall of `cal` | on the falling edge after the rise of `done` |
| code one period after `done` | unchanged |
| code polarity while `rst_n` is high | never opposite to the final sign, and the sign never switches on an edge on which the magnitude is or becomes nonzero |

The sign flop is cleared by `rst_n` itself and the magnitude by the synchronised reset a flop delay later, so the polarity is not judged while `rst_n` is low.

## Reset test

`sar_trim_reset_tb.sv` runs in Icarus, where every register starts unknown. `cmp` is unknown throughout. `rst_n` is held low for two clock periods with the clock running, and each of the ten output bits is compared with 0 and 1. The reset is then released for four periods and asserted for two more, and the outputs are compared again. `unknown_outputs` counts the bits that are neither. The test was seen to count unknown outputs on scratch copies of the RTL with `done` or `mag` built without a reset. A flop without reset whose input is held at a known value by the reset, such as the falling-edge flop behind `cal`, becomes known while the clock runs and is not counted.

## Flow

`config.mk` takes `sar_trim` through the flow of `$FLOW_HOME` on ihp-sg13g2 with sg13g2_stdcell, in a 140 um die with a 100 um core for the power ring. The flow repairs both Liberty corners (CORNERS = slow fast, 1.08 V 125 C and 1.32 V -40 C) with a hold margin of 0.1 ns. The clock tree uses clusters of 8 sinks at most, because of the library's fanout limit, and a buffer distance of 100 um. Timing repair after the tree runs in `post_cts.tcl` on the constraints read again with the propagated clock. The routing tracks follow the cells' grid (`make_tracks.tcl`), global routing has a layer adjustment of 0.3 (`fastroute.tcl`), and the fill cells leave out decaps, which break rule M1.b. Yosys runs with TMPDIR=/tmp, and the flow with NUM_CORES=2 and OR_SEED=1.

`sar_trim.sdc` sets a 50 ns clock on `clk` and a 5 % derate on every delay. The constraints come from the analog timing:

| port | constraint | reason |
|---|---|---|
| `cmp` | input delay 44.0 ns (min) to 47.1 ns (max) on `clk` | the latch resolves 0.2 to 1 ns after the rising edge of the analog clock, and the logic's clock follows that edge by 3.9 to 6.2 ns, so `cmp` settles 2.9 to 6 ns before the sampling edge |
| `rst_n` | false path | asynchronous, through the synchroniser and the sign flop's clear |
| outputs | output delay 0, 5 fF load | the kit buffers at the analog pins take the rest of the period; `cal` leaves a falling-edge flop and has the half period |

`report.tcl` reads the final database, its SDC and its extracted parasitics with one Liberty corner at a time, as sign-off does. The slow and fast sessions give the worst setup and hold slack, and the typical session gives the power, the standard-cell area, the antenna check and a DRC check of the routed design by the detailed router. `violations` is the number of DRC violations plus the nets with antenna violations, and the slacks are the worse of the two corners. The power is at typ with the tools' default switching activity and the clock at 20 MHz.
