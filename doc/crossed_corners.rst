Crossed corners
===============

The locked corners pair slow MOS with low supply and worst-case passives, and fast MOS with high supply and best-case passives. ``make crossed`` runs the short benches once at four crossings of those ranges, outside CI, through ``signoff/crossed/crossed.toml``, which adds these corners to the project's configuration. The figures below come from one such run on the schematic, on the revision whose loop, step and calibrate figures the README gives. The step figures were read again from that run's raw files after the step measurement changed.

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
     - 75.5
     - **57.8**
     - 75.4
     - 72.6
   * - pm_rx_deg
     - at least 50
     - 80.2
     - 71.5
     - 79.3
     - 78.5
   * - pm_cal_deg
     - at least 45
     - 60.2
     - 49.9
     - 52.2
     - 60.2
   * - pm_cm_deg
     - at least 45
     - 62.8
     - 58.6
     - 62.4
     - 60.4
   * - pm_ref_deg
     - at least 45
     - 92.6
     - 95.0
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
     - 364.4
     - 295.5
     - 272.8
     - **392.2**
   * - trial_error_mv
     - at most 2.5
     - **2.80**
     - **4.16**
     - 0.59
     - **3.21**
   * - hd3_dbc
     - at most -45
     - -91.9
     - -68.5
     - -82.9
     - -92.7

Five figures miss. At ff_lv_hot the OTA's loaded gain falls to 57.8 dB and the trial error grows to 4.16 mV; their cause has not been analysed yet. At ff_wcs the MSB step is 392.2 mV, the same drift of the DAC step with the corner that misses at fast_cold (see the failure note "MSB step over the corners"), and the trial error is 3.21 mV. At ss_hv_cold the trial error is 2.80 mV, the C_F tracking tail that also misses at slow_hot. None is mended yet, and each is on the pending list. The calibrate and gain benches were not run at the crossings.
