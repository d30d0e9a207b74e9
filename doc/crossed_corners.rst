Crossed corners
===============

The locked corners pair slow MOS with low supply and worst-case passives, and fast MOS with high supply and best-case passives. ``make crossed`` runs the short benches once at four crossings of those ranges, outside CI, through ``signoff/crossed/crossed.toml``, which adds these corners to the project's configuration. The figures below come from one such run on the revision whose figures the README gives, with mixer_quad, ota and cmfb extracted and every other cell on its schematic.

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
     - 74.5
     - **57.6**
     - 75.3
     - 71.6
   * - pm_rx_deg
     - at least 50
     - 79.7
     - 68.8
     - 75.8
     - 78.0
   * - pm_cal_deg
     - at least 45
     - 58.5
     - 48.1
     - 50.2
     - 58.5
   * - pm_cm_deg
     - at least 45
     - 64.0
     - 59.6
     - 63.9
     - 61.4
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
     - 0
     - 0
   * - mode_shift_mv
     - at most 3
     - 0.0001
     - 0.0001
     - 0.0000
     - 0.0011
   * - msb_step_mv
     - 270 to 370
     - 350.7 to 351.1
     - 283.6
     - 280.1 to 280.2
     - 357.7 to 357.9
   * - trial_error_mv
     - at most 2.5
     - 2.06 to 2.47
     - **3.32 to 3.48**
     - 0.65 to 0.72
     - 2.07 to 2.39
   * - hd3_dbc
     - at most -45
     - -91.9
     - -68.4
     - -83.1
     - -92.7

Two figures miss, both at ff_lv_hot. The OTA's loaded gain is 57.6 dB there, where the output conductances are highest and the supply lowest, and the trial error is 3.48 mV, the C_F tracking tail that also misses at slow_hot (failure note "Trial error against an unsettled level"). Neither is mended, and both are on the pending list. The MSB step, which missed at ff_wcs on the earlier revision (392.2 mV), now reads 357.9 mV there after the cascodes on the DAC's fold mirror (failure note "MSB step over the corners"), and the trial errors at ss_hv_cold and ff_wcs are met since the step measurement fits both signs' tails together. The calibrate and gain benches were not run at the crossings.
