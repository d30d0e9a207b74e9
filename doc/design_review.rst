Design review
=============

The architecture was reviewed before design by readers who worked concrete cases by hand. A second set of cases came later from reading the architecture against the specification, a second review, R11 to R21, followed the first channel on transistors, a third, R22 to R28, followed the drawn core, and a fourth, R29 to R38, followed the built specification. This table keeps each finding with its failing case, its severity, what was done, and the run that covers it. Figures are from the schematic and, unless a row names another run, from the CI run on fc300ee, whose figures equal those of the CI run on 0783808 except for the CPU times and the offsets before trim, which moved by up to 0.04 mV. A run named "calibrate" is the calibrate bench through ``signoff``; "loop" is the loop bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - With the LO running, each virtual ground sees about 130 ohm, so the noise gain is about 21 and a 150 MHz OTA gives a 21 ns step time constant. A +250 mV offset keeps the MSB wrongly.
     - serious
     - The latch strobes on the rising clock edge and the logic runs about 5 ns later (clk_buf: 3.95 to 6.46 ns over corners, timing bench), C_F2 is 1 pF, and in calibration the OTA drops the switched part of its compensation, for a calibration GBW of 0.79 to 1.38 GHz over the corners (scratch AC deck). The step time constant with the LO running is 4.21 to 7.03 ns over corners (calibrate).
     - calibrate at every corner and in 10 samples, the boundary rows cal_msb_pos and cal_msb_neg, trial_error at every corner, and ``make rfamp`` outside CI; model_yield at every corner.
   * - R2
     - A C_F switch at the output plate cannot close at slow_cold.
     - serious
     - A 75 um NMOS switch at the virtual-ground plate. The open plate tracks the output (case 1). With the quad, OTA and CMFB extracted, HD3 is -90.5 to -82.0 dBc and pm_rx 77.6 to 86.4 deg over corners. The first drawn OTA lost the receive margin to wiring at the second-stage gates (failure note "Receive margin lost to wiring at the second-stage gates").
     - hd3 at every corner on the extracted core, loop at every corner, calibrate's settled and residual figures.
   * - R3
     - pm_cal near 37 to 44 deg with C_F2 of 1 pF at 150 MHz of GBW.
     - serious
     - The calibration GBW is raised instead. With cascode compensation at the fold nodes, pm_cal is 54.0 to 59.8 deg over corners with the OTA extracted.
     - loop, pm_cal at every corner.
   * - R4
     - CI over 120 minutes on two cores.
     - serious
     - 106 to 153 minutes on two cores by the CPU totals of the last two CI runs, see R27. A calibrate run at slow_cold fell from 29.8 to 10.5 CPU-minutes, measured side by side on this machine (see R20), and to 7.4 with ``xtrtol=7``. The drawn cells' parallel fingers are merged before simulation, which keeps the extracted OTA at its schematic's 39 MOS. The present figures are under R38.
     - the CPU total that every CI run prints.
   * - R5
     - Corner runs never exercise the search.
     - serious
     - The calibrate bench takes ``rfamp``, a tone at the LO frequency standing for self-mixing, and ``rfphase``, its phase. The boundary rows put the untrimmed offset at about 0.9 of the MSB step (R14). The cases near -620, -230, +240 and +620 mV at typ run in ``make rfamp``, outside CI (results in "Self-mixing cases").
     - the project rows cal_msb_pos and cal_msb_neg, and ``make rfamp``.
   * - R6
     - Constant-gm currents move the DAC step and the output common mode.
     - minor
     - A V-to-I servo forces 0.2925 vdd across four R_F units, and the DAC and level-shift currents are mirrored from it. Its DC loop gain is only about 10 (19.7 dB at slow_cold), which leaves ``vs`` 4.2 to 4.7 % low at every corner. The MSB step first ran from 276 mV at slow_cold to 386 mV at fast_cold, because the DAC's mirrors copied at unequal drain voltages. With cascodes on the fold and on the DAC's NMOS reference it runs from 279.2 to 357.4 mV (failure note "MSB step over the corners").
     - loop, pm_ref; step, msb_step.
   * - R7
     - Supply budget low.
     - minor
     - 4.05 mA at typ after calibration, LO buffers included, and 28.5 uW for the logic from the flow.
     - calibrate, idd.
   * - R8
     - Latch pair sized with the per-device coefficient.
     - minor
     - 16/0.5 um per device (8 um2); offset sigma 2.2 mV at typ and 2.6 mV at slow_cold in 30 scratch samples.
     - calibrate in 10 samples; model_yield at every corner, whose latch run draws 30 latches.
   * - R9
     - Gain budget treated rf_cap as a resistor.
     - minor
     - The gain bench measures the gain with rf_cap and the real source: 21.44 dB at fast_cold to 21.86 dB at slow_cold.
     - gain and model_gain at every corner.
   * - R10
     - Residual budget left 0.7 mV at slow_hot.
     - minor
     - A standing half unit, switched on with the final code at ``done`` (R19). It is off during the trials, because a half unit present then moves every threshold with it and leaves 0 to 1 LSB of one polarity.
     - calibrate at every corner and sample.
   * - case 1
     - The open C_F plate holds the untrimmed offset through the search, and at reconnection the output steps back and decays with R_F C_F, so 25 mV is reached only 740 to 810 ns after release.
     - serious
     - Fixed. During calibration the open plates track the output through 2.3 kohm each to a midpoint with its own divider, and through about 160 ohm in the catch-up slot (R18). The offset 500 ns after release is a row of its own: 3.77 to 5.51 mV over corners, 0.17 to 9.31 mV in magnitude over the samples (CI run on ed16d0f).
     - calibrate, rows settled (every corner) and settled_mismatch (10 samples).
   * - case 2
     - The offset is trimmed at one OTA current and used at another.
     - serious
     - Fixed, see R11.
     - offset_mismatch, mode_shift.
   * - case 3
     - R_F C_F2 plus noise gain over 2 pi GBW was 10 to 14 ns, against 9 ns.
     - serious
     - Fixed with the calibration GBW of R17. The step time constant with the LO running is 4.21 to 7.03 ns (calibrate), and the MSB trial is within 3.20 mV of its final level at the strobe at slow_hot on the extracted core, over the 2.5 mV row (step, pending after three attempts).
     - calibrate, tau_ns; step, trial_error at every corner.
   * - DAC step
     - With the LO running the DAC step is 7.7 mV instead of 10 mV, and each trial has a slow tail of about 8 %.
     - serious
     - Fixed by the OTA gain of R13. The MSB step is 318 mV at typ.
     - step, msb_step.
   * - R11
     - The trim was found at one OTA current and used at another: 42.4 mV in sample 4.
     - serious
     - The folded-cascode OTA runs the same currents in both modes. Only the switched part of its compensation capacitance and the C_F path change with ``cal``. The output shift between the modes at a fixed code is under 0.001 mV in the 10 samples, and the residual after trim is -8.82 to 4.97 mV over the samples (CI run on ed16d0f).
     - offset_mismatch; mode_shift in 10 samples (modes bench).
   * - R12
     - The residual was read before the output had settled.
     - serious
     - ``meas.calibrate`` fails when the LO-period average of the output moves by more than 1 mV over the last R_F C_F (105 ns) of the run. The run ends at 740 ns, long enough for the reconnection tail of the mismatch samples (failure note "Reconnection tail in the mismatch samples").
     - a measurement test with a drifting record; every calibrate row.
   * - R13
     - The OTA's loaded DC gain was 43 dB.
     - serious
     - Folded-cascode first stage with cascoded loads and a local common-mode loop that senses with MOS gates. The loaded DC gain is 63.9 to 71.4 dB over corners and 61.4 dB at the crossing ff, 1.08 V, 85 C, where it was 57.6 dB before the cascodes got more room (failure note "Cascode room at fast MOS, low supply and hot").
     - dc_gain at every corner and dc_gain_fast_hot_low (loop); step.
   * - R14
     - The corner runs did not reach the MSB boundary.
     - serious
     - Two rows at slow_cold set a tone at the corner's conversion phase (4.3 deg from a cosine in the gain bench) for an untrimmed offset of about 0.9 of the MSB step (276 mV when they were set, 280 mV now). They read +252.5 and -248.9 mV before trim, end at codes -28 and +28, and leave +3.86 and -0.48 mV.
     - cal_msb_pos and cal_msb_neg.
   * - R15
     - The code passed through the opposite polarity for about 100 ps.
     - serious
     - The logic registers the sign on the delayed edge that releases the synchroniser, at code 0, one edge before the MSB trial. The calibrate runs read 0 ns at the opposite polarity.
     - code_polarity at every corner and sample; ``meas.calibrate`` tests with a 100 ps glitch.
   * - R16
     - A switch in the Miller branch cannot close at slow_cold.
     - serious
     - The switched capacitors return to the fold nodes, the NMOS cascodes' sources, near 0.2 V at slow_cold, where a 10 um switch is 136 ohm. Their open plates float in calibration and are shorted together in the catch-up slot (failure note "Open compensation plates at reconnection").
     - loop at slow_cold, pm_rx; the planted fault that drives the switches with the wrong polarity, in the schematic and in the drawn OTA.
   * - R17
     - 500 MHz of calibration GBW leaves the MSB trial 6 to 10 mV short.
     - serious
     - Calibration GBW of 0.79 GHz at the slow corners, 1.05 GHz at typ and 1.38 GHz at fast_cold (scratch AC deck), pm_cal 54.0 to 59.8 deg with the OTA extracted. The trial error is still 3.20 mV at slow_hot on the extracted core (2.80 mV before the OTA's cascode current was raised for the receive margin, failure note "Receive margin at slow MOS, best-case passives and hot"), from the C_F tracking tail rather than the loop (failure note "Trial error against an unsettled level").
     - step, trial_error (pending); loop, pm_cal; the boundary rows.
   * - R18
     - No single tracking resistor meets both the trial error and the 500 ns row.
     - serious
     - On the last decision ``done`` rises and ``cal`` falls on the next falling edge of the delayed clock, 24.5 ns later. In that slot C_F tracks through about 160 ohm (135 at fast_cold, 225 at slow_cold). The tracking resistor during the search is 2.3 kohm. A third attempt returned the tracking current to the outputs through a cross-coupled pair, which met the trial error but slowed start-up to 2.7 to 10.5 us, so it was taken out and the trial error row stays pending.
     - settled and settled_mismatch; catchup; step.
   * - R19
     - The standing half unit settled with R_F C_F.
     - serious
     - The half unit switches on with ``done``, in the catch-up slot, so it settles on the fast loop.
     - settled and the drift rule.
   * - R20
     - The calibrate runs alone fill CI.
     - serious
     - One sign cross-switch in the DAC (158 to 65 MOS), reset released at 17 ns and the run ending at 660 ns (740 ns since the reconnection tail of the mismatch samples), and ``reltol=5e-3``, checked against a ``reltol=1e-4`` reference within 0.001 mV. Side by side at slow_cold on this machine, a calibrate run costs 10.5 CPU-minutes against 29.8 for the first cut. The typical ``rfamp`` cases run in ``make rfamp``, at ``reltol=1e-3`` ("Self-mixing cases").
     - the CPU total that CI prints; README.
   * - R21
     - A negative miss passed the offset rows.
     - serious
     - The locked offset rows carry min -25 mV. ``settled_mv`` and ``trial_error_mv`` are printed as magnitudes with their signs in ``settled_sign`` and ``trial_error_sign``, and their rows give min 0, so neither is in ``as_printed``. The boundary rows bound ``residual_mv`` from both sides.
     - the lock; measurement tests; the rows.
   * - R22
     - The fold sinks of the OTA's first stage are set by a local loop that senses the second-stage gates, and no bench showed its stability.
     - serious
     - With that loop broken the rest of the OTA has no stable operating point, and the extracted cell has no port inside the loop, so the loop bench steps a 1 uA common-mode current into the first-stage outputs in both modes and reads the fold-sink gate, which follows T / (1 + T). A project row holds the worse mode's overshoot under 23 %, that of a two-pole loop with 45 deg of margin. Calibration is the worse mode at every corner, 7.6 to 17.4 % (loop, CI run on ed16d0f, extracted core). A ring near 400 MHz in the first 4 ns at fast_cold is not judged by the row.
     - ota_cm_step at every corner (loop).
   * - R23
     - The startup bench stopped with "timestep too small" 6.16 us into the supply ramp at ss, 1.08 V, -40 C with bcs passives.
     - minor
     - The deck integrates with the trapezoidal method at the same tolerance and measures the same way. It reads 0 us at the four crossings and the four corners (startup, ``signoff sim`` through the crossed configuration and the project's, extracted core; failure note "Start-up solver stop at a crossing").
     - startup at every corner in CI; the ss_bcs crossing in ``make crossed``.
   * - R24
     - A gain model with the netlist's 2700 ohm misses the transistors by 1.25 dB at fast_cold, where rppd is at its bcs value.
     - serious
     - The model bench runs the feedback network alone at the corner for R_F, C_F2, R_T and C_F, the quad alone for R_on at the measured virtual-ground voltage, and rf_cap with the quad's RF-node capacitance in an AC run at 2.44 GHz. R_F reads 2419 ohm at fast_cold and 2992 ohm at slow_hot.
     - model_gain at every corner (model).
   * - R25
     - A latch-offset run under a 1 GHz strobe cannot resolve at the slow corners.
     - serious
     - Thirty latches in one netlist, each behind its own clk_buf and strobed at 20 MHz, search their trip points on DC inputs in six steps, with the kit's mismatch sections and fixed seeds.
     - model_yield at every corner (model).
   * - R26
     - The model bench's transistor gain run, the gain deck's four phases of 200 ns, costs 8 to 9.5 CPU-minutes a corner by itself.
     - serious
     - The gain deck takes its run length as parameters. The gain bench runs four phases of 80 ns, 0.035 dB under a fitted 300 ns value at typ, and the model bench four of 40 ns. The block draws run as instances of one netlist. A model bench costs 3.9 to 4.1 CPU-minutes a corner on the 2.0 GHz Xeon in the CI run on 0783808, and 6.1 to 6.6 in the CI run on fc300ee with the same model code (model, as printed).
     - the CPU total that CI prints.
   * - R27
     - CI took 292.1 CPU-minutes, at least 146 minutes on two cores, before the model and the logic were added.
     - serious
     - The calibrate deck sets ``xtrtol=7``, which saves about 39 % of a run (442 against 722 CPU-seconds at slow_cold, side by side, residual within 0.08 mV of a ``reltol=1e-4`` reference, same code, ``cal_ns`` 0.01 ns apart; failure note "Calibrate cost after the DAC rebuild"). The step bench runs at ``reltol=2e-4``, within 0.02 mV of 1e-4, and the gain bench at 80 ns a phase. With the model, its planted fault and the logic added, the CI run on 0783808 took 212.1 CPU-minutes in 31 minutes on 8 cores of the 2.0 GHz Xeon, within its CPU budget then and about 106 minutes on two cores. The CI run on fc300ee, which adds no simulation to it, took 305.1 CPU-minutes in 47 minutes on the same machine, about 153 minutes on two cores, because the machine ran slower that day (failure note "CI time on two cores"). The next saving has to come from the calibrate runs.
     - the CPU total that every CI run prints.
   * - R28
     - A circuit slip moves the model and the transistors together, so ``model_gain`` cannot catch it.
     - serious
     - The planted fault builds DAC bit 3 from half its cells. The model reads the halved step from its own DAC runs, and the search leaves residuals near -35 mV for untrimmed offsets between 0 and about 20 mV. In a scratch copy the yield fell to 82.5 % at typ and 86 % at slow_cold, while the gain error stayed at 0.23 dB.
     - the fault dac_bit3_half, caught by model_yield.
   * - release phases
     - In the logic bench, one of 20 release phases spaced evenly over the period falls on a clock edge, where the edge count becomes a race of the simulator.
     - minor
     - The 20 phases are offset by half a step from the edges.
     - logic_bench.
   * - R29
     - Of 17 one-line changes to the model code, 14 passed the model tests, and nothing in its block readers was tested.
     - serious
     - Known-answer tests cover every block reader on raw files and tables that the tests write (OTA figures from two single-pole loops, latch integration time, trip points, DAC levels, mismatch offsets, switch and gate tables, transistor gain) and the bench's assembly, now split into small functions (DAC scaling, settling, untrimmed offsets and shifts, comparator noise). The latch search runs in ngspice on stand-in latches with known trip points. Twenty-one one-line changes, the review's ten among them, are kept as test bugs that a test applies to a copy of the model, and the model tests fail on every one, so the list of misses is empty.
     - the model tests, with the kept changes.
   * - R30
     - The feedback-network and latch decks held the virtual grounds at 0.21 vdd and the outputs and the latch input at 0.5 vdd.
     - serious
     - The DAC run comes first, and its operating point at code 0 in calibration mode with the LO held sets the levels of the feedback-network, latch, latch-noise, quad, rf_cap and LO runs, which have no default. The virtual grounds read 269.4, 223.3, 212.4 and 311.4 mV and the output common mode 611.0, 519.0, 494.6 and 700.6 mV at typ, slow_hot, slow_cold and fast_cold (model, ``vg_mv`` and ``out_cm_mv``, single runs on befd6c3).
     - model_gain and model_yield at every corner (model).
   * - R31
     - The latch search read the SR latch, which holds its last state until the StrongARM resolves.
     - serious
     - Each read takes the decision from the StrongARM's outputs, and a read at which they are less than half the supply apart fails the bench with the instance and the read named. The smallest separation was 869 mV (slow_cold) over the four corners, with no read at which the SR latch had not followed (``latch_split_min_mv``, ``latch_q_late_reads``; failure note "Latch search read through a held SR latch").
     - model_yield at every corner (model).
   * - one model seed
     - The model used one mismatch seed at every corner, so its four spreads were one sample of 30 draws.
     - minor
     - The channel and latch runs take seeds 11 and 12 at typ, 21 and 22 at slow_hot, 31 and 32 at slow_cold and 41 and 42 at fast_cold, and the 200 search draws start at 1000, 2000, 3000 and 4000 (printed as ``channel_seed``, ``latch_seed`` and ``draw_seed``).
     - the model at every corner.
   * - model gain run
     - The model's transistor gain run was a shorter copy of the gain bench.
     - minor
     - It stays a copy of the gain bench's stimulus and settings, in three phases of 40 ns. The 270 deg phase is left out, because the offset and the tone's own DC term are equal in every phase (21.7739 against 21.7738 dB on the same four runs at typ; failure note "Model bench cost").
     - model_gain at every corner.
   * - R32
     - The search bench kept only the last fall of ``cal`` and ``strobe_en``, so an RTL change that toggles ``cal`` every period in receive passed it (0 failures of 179,520) and the reset test.
     - serious
     - A reference model of the search steps on every edge of the logic clock, and all ten output bits are compared with it 1 ps after every rising and falling edge, during the search and for four periods after ``done``. An output that changes between edges fails. Mid-search resets now come after each of edges 1 to 9. The change is kept as a test case and gives 112,200 failures of 1,547,083 checks (failure note "Search bench blind to the outputs in receive").
     - logic_bench, and the logic tests on that case and on the fault sar_sync_bypass.
   * - R33
     - The SDC's window for ``cmp`` was measured by no bench, and the d_cosim delay of 50 ps was below the routed clock-to-output.
     - serious
     - The timing bench measures the latch on 10 uV at 0.444 to 1.339 ns, the strobe at 0.063 to 0.138 ns and the delayed clock at 3.95 to 6.46 ns (four corners, schematic, ``signoff sim``). The SDC now allows 0.2, 1.6 and 3.7 to 6.8 ns, and the flow keeps 1.095 ns of setup and 0.131 ns of hold slack. The d_cosim delay is 0.82 ns, the routed slow corner's latest output. Calibrate at typ moved ``cal_ns`` from 444.37 to 445.13 ns and the residual by under 0.001 mV (failure notes "Latch and delayed clock outside the SDC's window" and "d_cosim delay below the routed logic").
     - timing_latch, timing_strobe, timing_delayed_late and timing_delayed_early at every corner; the flow's slack rows.
   * - R34
     - The datasheet gave no input impedance, pin loads, output common mode, output impedance, swing, bandwidth over corners, clock range, power-down or Q-channel sharing.
     - serious
     - Three short benches outside CI give the direct and image input impedance at 2.44 GHz from two RF phases, the LO and clk pin loads with the 50 ohm, 30 ps source, and the transimpedance, bandwidth, output impedance and static-HD3 swing in receive. The output common mode comes from the calibrate runs. The datasheet states that the search has been run at 20 MHz only, that there is no power-down, and that the Q channel shares nothing.
     - the datasheet's integration table (``make integration``, run by ``make datasheet``).
   * - R35
     - The README's figures drifted from the generated tables.
     - minor
     - ``make datasheet`` writes the README's results table between two markers from the same run as the datasheet's tables. The rest of the README stays hand-written.
     - ``make datasheet``; the README test.
   * - R36
     - One area ratio (10.63) hid a 4.75 to 11.16 spread, and the total was printed to five digits.
     - minor
     - Each undrawn cell is estimated from the lowest to the highest drawn-cell ratio, and the estimates and the total are rounded to two significant digits.
     - the datasheet's area table.
   * - R37
     - Two builds collided in the kit's PCell preprocessing.
     - serious
     - Each drawing process gets its own TMPDIR under ``build/tmp/``. Two fresh clones running ``make -j3 gds`` at once failed in 3 of 3 tries on b2cd0c0 and passed in 3 of 3 on 3fb247b, and a plain ``make gds`` in both at once passed too (failure note "PCell preprocessing in a shared temp folder").
     - two ``make gds`` at once in two clones.
   * - R38
     - The same simulations took 212 to 305 CPU-minutes on the 2.0 GHz Xeon from day to day, 106 to 153 minutes on two cores.
     - serious
     - The gain bench runs at ``reltol=5e-3`` with a 20 ps step (within 0.01 dB of the old setting at the four corners, 0.59 of its CPU side by side), the step bench on a fixed 12 ps grid at ``reltol=5e-3``, 8 ps at 1.32 V (trial error within 0.025 mV of ``reltol=2e-4`` and 0.007 mV of 1e-4 at fast_cold, 0.52 of its CPU), and the model's block runs skip their failing first Newton attempt (3.6 to 3.9 CPU-minutes a corner against 5.5). No saving was found for the calibrate runs: steps of 25 to 34 ps moved the residual by up to 5 mV, gear integration by 2.9 mV, and looser Newton tolerances saved 2 % or nothing. The calibrate run at fast_cold now takes a 10 ps step, because the 20 ps step read its offsets 0.65 to 0.73 mV high against 10 and 5 ps runs. The CI run on ed9d1d9 took 229.8 CPU-minutes in 36 minutes on 8 cores, about 115 minutes on two, against a budget of 150 CPU-minutes that stays missed (failure notes "CI time on two cores" and "Model bench cost").
     - the CPU total that every CI run prints; the pending list.
   * - revision 4, logic
     - The logic's README said that the flop behind ``cal`` has no reset, the reset test never stopped the clock, and mid-search resets came only 3 to 8 edges after release.
     - minor
     - The README is corrected (the flop is reset by the synchronised reset). The reset test also asserts reset before the clock has ever run and after the clock stops high in mid-search, and a test case without that reset is counted there. Mid-search resets come after each of edges 1 to 9.
     - logic_reset, logic_bench and the logic tests.
   * - revision 4, datasheet
     - The calibration plot hid its raw trace and did not label the release, the plot code typed in limits, a comment in ``lo_buf`` gave 1.47 mA a phase, and several documents cited the plan.
     - minor
     - The plot draws the raw trace over the average with an inset of the last ten LO periods and labels the release, the plot code reads every limit from the limits files, the comment gives the 0.67 mA of the supply run, and the documents no longer cite the plan.
     - ``make datasheet``.
   * - revision 5
     - The catch-up bypass loaded each output through 100 ohm, and the loop bench never set ``cal`` and ``done`` both high: 36.2 deg at fast_cold.
     - serious
     - A 40 um switch and 87 ohm rppd: 49.2 to 53.6 deg.
     - pm_catchup.
