MSB step over the corners
=========================

The DAC step should track the supply alone: about 288 mV for the MSB at 1.08 V, 320 mV at 1.2 V and 352 mV at 1.32 V. The V-to-I servo in ``bias`` sets a current proportional to vdd over rppd, PMOS copies of it feed the DAC's NMOS reference directly and its PMOS reference through an NMOS fold, and the array cells copy the two references. The step bench on the first schematic gave 276 mV at slow_cold, 282 mV at slow_hot, 331 mV at typ and 386 mV at fast_cold, so fast_cold missed the 370 mV row.

Causes
------

The first two attempts took the servo for the cause. Its DC loop gain is only about 10 (19.7 dB at slow_cold from the loop bench's ``ref`` loop), and its amplifier's output sits at the pass device's gate (0.67 to 0.73 V) while its mirror diode sits at 0.28 to 0.35 V. The second attempt let the servo amplifier drive the PMOS mirror gates directly, with the pass device removed. The loop gain rose, but the amplifier's two mirror drains then sat 0.16 to 0.51 V apart, and the systematic offset put ``vs`` 14 mV above its reference at typ and 25 mV above at fast_cold. The half unit from the modes bench rose to 5.55 mV at typ and 6.52 mV at fast_cold, so that change was reverted without a step run.

The ``step_op`` bench splits the step into its parts. It holds the LO, ties the 200 ohm source across the quad as the modes bench does, and reads the step from three operating points (code 0, +32 and -32). The figures below for the first schematic come from the same operating points in a scratch deck, which agreed with the step bench within 0.5 mV at all four corners:

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - ff_wcs
   * - step, mV
     - 331.3
     - 282.3
     - 275.6
     - 386.3
     - 392.3
   * - servo error (``vs`` against ``vr``), %
     - -4.48
     - -4.73
     - -4.58
     - -4.36
     - -4.20
   * - fold output over its diode
     - 1.144
     - 1.096
     - 1.071
     - 1.202
     - 1.229
   * - sink cell over its share of the reference
     - 1.018
     - 0.996
     - 0.950
     - 1.037
     - 1.044
   * - DAC copy over the servo current (0.5 ideal)
     - 0.511
     - 0.507
     - 0.505
     - 0.517
     - 0.519

The servo error is almost the same at every corner, so it scales the step by about 0.955 and adds only 0.5 % of spread. The spread comes from drain voltages. In this kit an L = 2 um NMOS at the DAC's current density changes its current by about 0.5 % for every 10 mV of drain voltage, even in saturation. The fold's output drain sits at the DAC's PMOS reference (0.50 to 0.81 V) while its diode sits at 0.30 to 0.36 V, so the sources got 7 to 23 % more than intended. The sink cells' drains sit at the virtual ground less the switch drop (0.21 to 0.31 V) while their reference diode sat at 0.31 to 0.39 V, so the sinks lost up to 9 % at slow_cold against their width ratio. The PMOS copies at L = 1 um added 1 to 4 %, growing with vdd.

Fix
---

The third attempt leaves the servo as it is and removes the drain-voltage errors:

- The fold mirror is a low-voltage cascode. A 9 kohm rppd (``xrq``) in the diode branch puts the cascode gates 0.15 V above the mirror gates, so both mirror drains sit near 0.15 V whatever the DAC's PMOS reference does.
- The DAC's NMOS reference has a cascode (``xcasn``) whose gate comes from a replica in ``bias``: a quarter of the servo current through 31 kohm of rppd (``xrc``) and a half-size copy of the cascode (``xmcd``). The reference drain then sits near 0.2 vdd, like the array drains, and tracks the supply because the replica current scales as vdd over rppd. The reference fingers are now as wide as the array cells, without the earlier 4.5 % narrowing.
- The PMOS mirror in ``bias`` is L = 2 um (width doubled), which halves its drain-voltage error.
- The DAC copies are 3.5 % above half the servo current, which centres the step between the two limits against the servo's 4.5 % error.

A servo with more loop gain would remove the 4.5 % scale error but not the spread. It would also raise the level-shift current by 4.7 % and the output common mode with it, so it was not built. The DC currents are the same in calibration and receive, as before.

Results
-------

Figures on the schematic after the fix, each the worse of the two signs:

.. list-table::
   :header-rows: 1

   * - bench
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - step, ``msb_step_mv`` (270 to 370)
     - 318.3
     - 280.5
     - 280.7
     - 358.2
   * - step, ``trial_error_mv`` (at most 2.5)
     - 1.91
     - **2.74**
     - 1.90
     - 1.15
   * - step_op, step (mV)
     - 318.3
     - 280.2
     - 280.4
     - 358.2
   * - step_op, share of the supply's step (%)
     - 99.5
     - 97.3
     - 97.4
     - 101.8
   * - modes, ``offset_cal_mv`` (the half unit)
     - 5.03
     - not run
     - not run
     - not run
   * - loop, ``pm_ref_deg`` (at least 45)
     - not run
     - not run
     - 94.1
     - not run
   * - startup, ``ready_us`` (at most 2)
     - not run
     - not run
     - 0
     - not run

The row is met at every corner. The trial error at slow_hot still misses by the C_F tracking tail (failure note "Trial error against an unsettled level"), as before the fix, when it was 2.75 mV. At the crossings ``step_op`` reads 351.5 mV at ss_hv_cold, 283.7 mV at ff_lv_hot and 280.0 mV at ss_bcs. At ff_wcs the step bench reads 358.9 mV (392.2 mV before the fix) with a trial error of 3.29 mV (3.21 mV before), which still misses. The calibrate bench was not run on this revision.

The remaining spread of about 4.5 % is mostly the sink cells. Their drains follow the virtual-ground common mode, which the CMFB holds between 0.197 and 0.236 vdd over the corners, while the reference drain follows 0.2 vdd. The PMOS copies still add about 1.7 %.
