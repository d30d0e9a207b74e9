Crossed corners
===============

The locked corners pair slow MOS with low supply and worst-case passives, and fast MOS with high supply and best-case passives. ``make crossed`` runs the short benches once at four crossings of those ranges, outside CI, through ``signoff/crossed/crossed.toml``, which adds these corners to the project's configuration. Two project rows move fast_cold to 1.08 V and 85 C, so the loop and step benches also run at each crossing with the supply and temperature moved there. The figures below come from one ``make crossed`` run on the revision whose figures the README gives, with mixer_quad, ota and cmfb extracted and every other cell on its schematic. Misses are in bold.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
   * - ss_hv_cold
     - ss, 1.32 V, -40 C, wcs
   * - ff_lv_hot
     - ff, 1.08 V, 85 C, bcs
   * - ss_bcs
     - ss, 1.08 V, -40 C, bcs
   * - ff_wcs
     - ff, 1.32 V, -40 C, wcs

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - ss_hv_cold
     - ff_lv_hot
     - ss_bcs
     - ff_wcs
   * - dc_gain_db
     - at least 60
     - 71.1
     - 61.4
     - 71.1
     - 68.7
   * - pm_rx_deg
     - at least 50
     - 82.1
     - 77.8
     - 82.6
     - 80.8
   * - pm_cal_deg
     - at least 45
     - 60.9
     - 51.1
     - 53.0
     - 60.8
   * - pm_cm_deg
     - at least 45
     - 63.7
     - 59.0
     - 63.4
     - 60.9
   * - pm_ref_deg
     - at least 45
     - 92.7
     - 95.1
     - 94.9
     - 92.1
   * - ready_us
     - at most 2
     - 0
     - 0
     - 0 (see below)
     - 0
   * - mode_shift_mv
     - at most 3
     - 0.0001
     - 0.0002
     - 0.0000
     - 0.0013
   * - msb_step_mv
     - 270 to 370
     - 350.5
     - 287.5
     - 279.5
     - 357.6
   * - trial_error_mv
     - at most 2.5
     - **2.98 to 3.00**
     - 2.26 to 2.27
     - 0.92
     - **3.19 to 3.21**
   * - hd3_dbc
     - at most -45
     - -91.3
     - -76.4
     - -82.8
     - -91.6

With the supply at 1.08 V and the temperature at 85 C, the crossings become ss with wcs passives (the locked slow_hot), ff with bcs passives (ff_lv_hot itself), ss with bcs passives, and ff with wcs passives:

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - ss, wcs
     - ff, bcs
     - ss, bcs
     - ff, wcs
   * - dc_gain_db
     - at least 60
     - 63.9
     - 61.4
     - 63.3
     - 61.5
   * - pm_rx_deg
     - at least 50
     - 86.4
     - 77.8
     - 81.6
     - 81.8
   * - pm_cal_deg
     - at least 45
     - 58.5
     - 51.1
     - 51.0
     - 58.4
   * - pm_cm_deg
     - at least 45
     - 66.4
     - 59.0
     - 63.3
     - 62.9
   * - msb_step_mv
     - 270 to 370
     - 279.2
     - 287.5
     - 278.2
     - 287.7
   * - trial_error_mv
     - at most 2.5
     - **3.19 to 3.21**
     - 2.26 to 2.27
     - 1.81 to 1.82
     - **4.00 to 4.02**

On the revision before, two figures missed at ff_lv_hot: the OTA's loaded gain (57.6 dB) and the trial error (3.32 to 3.48 mV). The NMOS cascodes had run out of room there. They are mended (failure note "Cascode room at fast MOS, low supply and hot"), and both cases are now project rows at fast_cold with the supply and temperature moved. That revision's run with the two rows in place also gave the first hot, low-supply figures, and the receive margin at ss with bcs passives was 36.1 deg. That is mended too (failure note "Receive margin at slow MOS, best-case passives and hot"). A row at a locked corner can move only supply and temperature, so this case stays in ``make crossed``.

The fix for the receive margin raised the trial error, which already misses at slow_hot from the C_F tracking tail (failure note "Trial error against an unsettled level"): at slow_hot it went from 2.88 to 3.21 mV (step bench, one run on each revision). Why more cascode current lengthens the error at the strobe has not been analysed. The trial error now misses at ss_hv_cold (3.00 mV) and ff_wcs (3.21 mV), where it read 2.47 and 2.39 mV before, and at ff with wcs passives, 1.08 V and 85 C (4.02 mV). These misses are listed in the pending list and are not mended.

In that ``make crossed`` run the startup bench gave no figure at ss_bcs: ngspice stopped with "timestep too small" at node rfp, 6.16 us into the 10 us supply ramp, with gear integration (failure note "Start-up solver stop at slow MOS with best-case passives"). The deck now integrates with the trapezoidal method. The ss_bcs figure in the table, 0 us, comes from one ``signoff sim signoff/crossed/crossed.toml startup --corner ss_bcs`` run of the changed deck (extracted core), and a second run of it read 0 us at the other three crossings and at the four corners. The other benches have not been rerun since. The calibrate and gain benches were not run at the crossings.
