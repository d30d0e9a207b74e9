Loop margin in the catch-up slot
================================

The loop bench drove ``done`` as the complement of ``cal``, so it measured receive and calibration but never the catch-up slot, where both are high. In that slot the bypass switches tied each open plate of C_F through about 100 ohm (70 ohm at fast_cold) to the tracking midpoint, which is an AC ground for the differential loop. Through C_F that path loads each output at the loop's crossing. Above about 40 MHz the output stage then drives roughly 100 ohm, and its gain is gone just where the loop crosses. With the catch-up state added to the loop bench (signoff sim on the extracted core, one corner at a time), the differential margin was 42.5 deg at typ, 49.1 at slow_hot, 49.6 at slow_cold and 36.2 at fast_cold, against 45. In a scratch transient with an 8-LSB DAC step in that state and the LO held, the step overshot by 17.3 % at typ, 12.4 % at slow_cold and 22.7 % at fast_cold, against 0.2 to 1.0 % in calibration.

Trials on a scratch copy of the loop bench, catch-up state only, margin in degrees at typ, slow_hot, slow_cold and fast_cold:

.. list-table::
   :header-rows: 1

   * - catch-up path
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - no bypass
     - 57.1
     - 58.4
     - 59.9
     - 54.6
   * - bypass switch 20 um, as before
     - 42.5
     - 49.1
     - 49.6
     - 36.2
   * - bypass switch 10 um
     - 50.1
     - 54.2
     - 54.8
     - 45.5
   * - bypass switch 7 um
     - 53.0
     - 55.8
     - 56.4
     - 49.4
   * - bypass switch 20 um, OTA's receive compensation switched in for the slot
     - 44.7
     - 47.6
     - 46.8
     - 42.1
   * - bypass switch 20 um and 87 ohm rppd
     - 52.8
     - 54.5
     - 55.3
     - 50.9
   * - bypass switch 40 um and 87 ohm rppd (kept)
     - 51.0
     - 52.8
     - 53.6
     - 49.2

The margin follows the path's resistance at fast_cold, where the switches are lowest. The lag that C_F has to make up in the slot follows it at slow_cold, where they are highest: at slow_cold the switches are 2.5 times their fast_cold value, the rppd only 1.13 times. So the path is now a 40 um switch and an 87 ohm rppd in series with the 20 um tracking switch: 162 ohm at typ, 135 at fast_cold and 225 at slow_cold, against 100, 70 and 174 before.

The price is a slower catch-up at slow_cold. In scratch calibrate runs at slow_cold (signoff sim, extracted core, RF terminated), C_F lags the output by 30.4 mV at ``done`` and, at the fall of ``cal``, by 1.57 mV before and 3.41 mV now. The offset 500 ns after release went from 3.38 to 4.88 mV and the residual from -2.85 to -3.23 mV, against 25 mV. The boundary rows there read 3.85 and -0.47 mV before, 4.03 and -0.65 mV now. Other paths were tried in the same run: with a 20 um bypass switch and a 133 ohm rppd the offset at 500 ns was 7.01 mV, and with 87 ohm 5.82 mV. Enlarging the tracking switch as well, with 40 um and a 113 ohm rppd, left 2.42 mV at reconnection and 4.45 mV at 500 ns for the same margins, but it changes the tracking path of the search, whose trial error stands in the pending list, so it was not kept.

In the scratch transient the 8-LSB step now overshoots by 10.7 % at typ, 9.1 % at slow_cold and 11.9 % at fast_cold, and settles to 1 % within 20.3, 23.0 and 16.5 ns, inside the 25 ns slot (26.8, 25.3 and 23.0 ns before). The bypass switch is off during the search, so the trial error at slow_hot is 3.1989 mV against 3.1996 mV before (step bench, scratch signoff sim side by side), and the noise estimate at typ is 0.437 mVrms in both.

The loop bench now runs the catch-up state too, and the row ``pm_catchup`` holds its differential margin to 45 deg at the four corners. The CMFB margin row takes the worst of the three states; in the catch-up state it is 51.6 to 61.2 deg.

The two new resistors change the mismatch samples. The kit draws mismatch per instance in netlist order, so every instance after them in the channel draws anew, and the 10 samples of the CI run on ed16d0f are a new draw: -67.9 to 101.3 mV before trim, against -69.2 to 106.9 mV on ed9d1d9. The model's own channel draws move the same way. To tell the redraw from the circuit, the old circuit with two unconnected rppd of the same size in the same places was run at typ in the 10 samples (scratch ``signoff sim``). It drew the same offsets before trim, within 0.001 mV, ended at the same codes, and its residuals are within 0.21 mV of the CI run's; its offsets 500 ns after release are within 0.94 mV. The samples in which the model ends one step away from the transistors (README, Model) are therefore boundary cases of this draw, not an effect of the catch-up path.
