Trial error against an unsettled level
======================================

The step bench first read the trial error against the output 160 ns after the step. That suited the 47 ns tracking tail of 1.15 kohm, which gave 2.91 mV at slow_hot, but once the tracking resistors were doubled to 2.3 kohm the tail lasted about 100 ns and was still moving at 160 ns, so the figure fell to 2.17 mV while the error itself had hardly changed. ``meas.step`` now extrapolates the final level from three readings spaced over the second half of the window, where the fast loop has settled, as the sum of the tail's geometric series. On the same raw files the trial error is 2.75 mV at slow_hot, 1.81 to 1.85 mV at typ and slow_cold and 1.13 mV at fast_cold (step bench in the CI run, schematic). The slow_hot row was missed after two attempts (1.15 and 2.3 kohm). The tail is the output's current into C_F through the tracking path, so the third attempt keeps that path and returns its differential current to the outputs.

Every charge that C_F takes during the search enters through its output plate, so no drive of the open plates (a follower, for instance) can track the output without the output supplying that charge. A follower on each plate's return, in a scratch deck, cut the trial error to 1.32 mV at slow_hot but also took C_F off the output common mode, and pm_cm fell from 57.0 to 46.1 deg at fast_cold.

``tia_fb`` now has a degenerated NMOS pair (``xma``, ``xmb``) whose gates are AC coupled to the two ends of the tracking path (``tkp``, ``tkn``). Each drain sits on the opposite output and sinks the differential tracking current, so the OTA sees only the fast part of each step. The common mode passes through the pair's tails and still loads the output, which raises pm_cm. The pair and its bias replica draw about 250 uA in both modes, so the DC current difference between modes is unchanged. The tracking path itself, and so C_F's lag at ``done``, is as before. A series 5.2 kohm and 0.6 pF at each gate roll the pair off near 50 MHz, which keeps pm_cal within 1.8 deg of its old value. The gate coupling has a 4 us time constant. With 1 us the pair gave up its share during the run, the output crept by 0.026 mV every 30 ns after the tail had gone, and ``meas.step`` refused to extrapolate a level that was not settling.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - with the pair
     - bench and corner
   * - trial_error_mv
     - 2.75
     - 1.16 to 1.19
     - step, slow_hot
   * - trial_error_mv
     - 1.81 to 1.85
     - 0.35 to 0.50
     - step, typ
   * - trial_error_mv
     - 1.13
     - 0.02
     - step, fast_cold
   * - msb_step_mv
     - 282.7
     - 280.1
     - step, slow_hot
   * - pm_cal_deg
     - 57.9 and 53.3
     - 56.1 and 51.9
     - loop, slow_hot and fast_cold
   * - pm_cm_deg
     - 65.2 and 57.0
     - 79.8 and 67.5
     - loop, slow_hot and fast_cold
   * - pm_rx_deg
     - 85.7 and 72.9
     - 85.6 and 72.6
     - loop, slow_hot and fast_cold
   * - dc_gain_db
     - 66.0 and 72.3
     - 65.1 and 71.1
     - loop, slow_hot and fast_cold

All figures are from the schematic, one ``signoff sim`` run of each bench at each corner named. With the plates left open during the search (a scratch deck), the trial error at slow_hot is 0.89 mV, which is the fast loop alone, so the pair leaves about 0.3 mV of the tracking tail. The pair's drains load the outputs a little, so the loaded DC gain falls by about 1 dB.

The pair was taken out again. Its gates charge through 800 kohm with the 4 us coupling, and the startup bench then read 2.67 to 10.46 us at the four corners and 5.0 to 8.7 us at three crossings, against 2 us, where the channel without the pair reads 0 us. At the crossing ff, 1.32 V, -40 C with wcs passives the output after the step kept moving, by 0.10 and then 0.62 mV over the last 60 ns, so the step bench gave no figure there. Both come from the slow gate coupling that the pair needs to hold its share through the search. The row stays on the pending list after three attempts, with the tracking path of the second attempt.

On the extracted core the late readings carried solver noise of 0.05 to 0.3 mV at the default tolerance, as large as the tail itself, and the three-point extrapolation saw the output as not settling. The step bench now runs at ``reltol=1e-4``, which doubles its cost (6.5 to 12.7 CPU-minutes at fast_cold) and leaves smooth tails, and ``meas.step`` fits the readings over the last three quarters of the window, both signs together, with one time constant for the shared tracking path. It reads their mean where neither record moves by more than 0.2 mV, or where no trend explains half their scatter. With the extracted core the trial error is 2.80 mV at slow_hot and 1.00 mV at fast_cold in both signs (step bench, one run at each corner).

Raising the OTA's cascode current from 51 to 75 uA at typ, for the receive margin (failure note "Receive margin at slow MOS, best-case passives and hot"), took the trial error at slow_hot from 2.88 to 3.21 mV (step bench, extracted core, one run on each revision). The calibration loop gain between 1 and 40 MHz is the same on both revisions within 0.4 dB (loop bench at slow_hot, extracted core): 53 dB at 1 MHz, 42 dB at 4 MHz and 12 dB at 40 MHz. So the rise does not come from the small-signal loop. Its cause has not been found. The trial error also misses at three crossings now ("Crossed corners").

To bring the CI time down the step bench was run at looser tolerances (step bench, extracted core, one ``signoff sim`` run for each entry on the 2.0 GHz Xeon). Each entry gives the trial error for code +32 and -32 and the CPU time of the whole command:

.. list-table::
   :header-rows: 1

   * - corner case
     - ``reltol=1e-4``
     - 2e-4
     - 3e-4
     - 5e-4
     - 1e-3
   * - typ
     - 2.175 and 2.161 mV, 756 s
     - 2.177 and 2.163 mV, 611 s
     - 2.289 and 2.296 mV, 475 s
     - not run
     - not run
   * - slow_hot
     - 3.208 and 3.193 mV, about 716 s
     - 3.199 and 3.186 mV, 582 s
     - 3.199 and 3.181 mV, 512 s
     - 3.200 and 3.187 mV, 409 s
     - 4.509 and 3.838 mV, 264 s
   * - fast_cold
     - 1.438 and 1.427 mV, 695 s
     - 1.418 and 1.415 mV, 664 s
     - 1.595 and 1.479 mV, 505 s
     - not run
     - not run
   * - fast_cold at 1.08 V and 85 C
     - 2.275 and 2.262 mV, 652 s
     - 2.260 and 2.260 mV, 583 s
     - 2.269 and 2.255 mV, 510 s
     - 2.281 and 2.122 mV, 442 s
     - not run

The solver's error in the trial error does not shrink steadily with the tolerance, so the looser settings were tried at several corner cases. 3e-4 moved the trial error by up to 0.16 mV and the MSB step by up to 0.16 mV at fast_cold, so the bench now runs at 2e-4, where both stayed within 0.02 mV of the 1e-4 runs at the four corner cases tried. That saves only 4 to 19 % of a run. The slow_hot run at 1e-4 took 816 s in all, of which about 100 s went to a duplicate of the same case that was stopped early. The CPU times vary by several percent with the load from other runs on the machine. The bench later moved to ``reltol=5e-3`` on a fixed 12 ps step, 8 ps at 1.32 V, which keeps the trial error within 0.025 mV of these runs at half their cost (failure note "CI time on two cores").
