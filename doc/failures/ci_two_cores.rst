CI time on two cores
====================

CI must end within 120 minutes on a machine that may have only two cores. The CI run on 96b0250 took 292.1 CPU-minutes, about 146 minutes on two cores, before the model, its planted fault and the logic were added, which were expected to add about 80 CPU-minutes. Three changes were made, each checked against a run at a tighter tolerance on the 2.0 GHz Xeon (one ``signoff sim`` run a case, extracted core):

.. list-table::
   :header-rows: 1

   * - change
     - check against the tighter run
     - CPU of one run, before and after
   * - calibrate sets ``xtrtol=7``, which the logic's XSPICE instances had dropped to 1
     - residual 0.075 mV apart at slow_cold, same code, ``cal_ns`` 0.01 ns apart (failure note "Calibrate cost after the DAC rebuild")
     - 722 s and 442 s at slow_cold, side by side
   * - step at ``reltol=2e-4`` in place of 1e-4
     - trial error within 0.02 mV at four corner cases (failure note "Trial error against an unsettled level")
     - 756 s and 611 s at typ
   * - gain at four phases of 80 ns in place of 200 ns
     - 0.027 dB under the 200 ns run at typ, 0.035 dB under a value fitted to a 300 ns run
     - 492 s and 208 s at typ

The CI run on 0783808, with the model at four corners (3.9 to 4.1 CPU-minutes a corner, printed by the model bench as ``cpu_min``), the planted DAC fault that reruns it at four corners, the logic bench and the flow, took 212.1 CPU-minutes in 31 minutes on 8 cores of the same Xeon, about 106 minutes on two cores. An earlier run of the same benches on f79981b printed 241.0 CPU-minutes, with the model at 4.9 to 5.6 CPU-minutes a corner, so the total moves by about 10 % from run to run on this machine. Both stay within the budget of about 250 CPU-minutes on this processor, but the worse of them would take about 121 minutes on two cores, so a slower two-core machine has no room. The 16 calibrate runs are still most of it, about 120 CPU-minutes by the single runs above, and the step bench about 50. The step bench's tolerance cannot go further (3e-4 moved the trial error by up to 0.16 mV), so the next saving must come from the calibrate runs.

The CI run on fc300ee added no simulation to CI. Its calibrate deck echoes its progress between pauses of the run, and its model bench keeps the 200 draws in its output. It took 305.1 CPU-minutes in 47 minutes on 8 cores of the same Xeon, about 153 minutes on two cores, which is over the limit. The model bench printed 6.1 to 6.6 CPU-minutes a corner with the same code. The calibrate deck was run at typ with and without the progress pauses, side by side on the otherwise idle machine after that CI run, and took 534 and 518 CPU-seconds with the same residual, code and ``cal_ns``, against 432 CPU-seconds for the same run under load earlier that day. A second whole run on 7a2ce43, which changes only the docs and the datasheet's generator, gave the same figures in 272.6 CPU-minutes and 41 minutes, with the model bench at 5.3 to 5.5 CPU-minutes a corner. The rise comes from the machine's speed on the day, not from the change, but it shows that the CPU total moves by up to 45 % here. CI stays within its limit on this machine's 8 cores. A two-core machine needs the calibrate runs made cheaper first, and that is not done yet.


Budget for two cores
--------------------

A two-core machine needs the CPU total under 240 CPU-minutes at its own speed, and the total on this Xeon has moved by up to 45 % from day to day. The specification's checks are therefore budgeted at 150 CPU-minutes on the 2.0 GHz Xeon: calibrate 85, step 28, gain 14, the model with its planted fault 12, and 11 for the rest (loop, hd3, noise, startup, modes, the three drawn cells, the logic and the flow).

Where a run's time goes
-----------------------

Each run below is one ``signoff sim`` run of the bench at the corner, extracted core, with ngspice's ``rusage`` printed after each transient, on the 2.0 GHz Xeon while other runs shared its 8 cores.

.. list-table::
   :header-rows: 1

   * - bench, corner, setting
     - time points
     - rejected
     - Newton iterations
     - what sets the time points
   * - calibrate, typ, ``reltol=5e-3``, 20 ps
     - 37,183
     - 0
     - 137,199
     - the 20 ps maximum step, exactly
   * - step, typ, ``reltol=2e-4``, 20 ps, both signs
     - 76,089
     - 0
     - 263,688
     - the truncation control, 5.9 ps a point
   * - step, slow_hot, the same
     - 69,831
     - 21,179
     - 247,474
     - the truncation control, which rejects every fourth point
   * - step, fast_cold, the same
     - 83,516
     - 24,261
     - 284,601
     - the same
   * - gain, typ, ``reltol=1e-3``, 12 ps, four phases
     - 28,456
     - 0
     - 95,493
     - the truncation control, 11.3 ps a point. A 20 ps limit still took 28,105 points
   * - gain, fast_cold, the same
     - 36,200
     - 5,754
     - 117,343
     - the truncation control

A calibrate run took 474 CPU-seconds at typ, a step run 790 at slow_hot and a gain run 234 at typ, each beside other runs. The model bench's block runs are in the failure note "Model bench cost".

Changes
-------

The step and gain benches had their points set by the truncation control, so a loose ``reltol`` with a fixed maximum step, which then binds, gives a steady time grid with fewer points. Each pair below was run side by side, both at once on the same machine. At 1.32 V the step bench's 12 ps grid misread the trial error, so the bench halves its step there, and the calibrate bench, whose 20 ps step misread the offsets at fast_cold, does the same.

.. list-table::
   :header-rows: 1

   * - change
     - check against the tighter run
     - cost, before and after
   * - gain at ``reltol=5e-3`` and 20 ps, in place of 1e-3 and 12 ps
     - 0.006, 0.007, 0.010 and 0.005 dB at typ, slow_hot, slow_cold and fast_cold
     - 60,293 against 95,493 iterations at typ. 569 against 970 CPU-seconds for slow_hot, slow_cold and fast_cold side by side
   * - step at ``reltol=5e-3`` and 12 ps, in place of 2e-4 and 20 ps
     - trial error within 0.017 and 0.010 mV at typ, 0.022 and 0.009 mV at typ moved to 1.08 V and 85 C, 0.001 and 0.001 mV at slow_hot, 0.001 and 0.007 mV at slow_cold, 0.003 and 0.006 mV at fast MOS moved to 1.08 V and 85 C
     - 0.47 to 0.54 of the iterations. 413 against 790 CPU-seconds at slow_hot, and 1,133 against 2,303 for slow_cold and the two fast cases, side by side
   * - step at 8 ps at 1.32 V
     - at fast_cold the trial error read 1.438 and 1.427 mV at ``reltol=1e-4``, 1.418 and 1.415 mV at 2e-4, 1.432 and 1.434 mV at 8 ps, and 1.255 and 1.551 mV at 12 ps (1.267 and 1.601 at 10 ps)
     - 163,284 against 284,601 iterations
   * - calibrate at 10 ps at 1.32 V, in place of 20 ps
     - at fast_cold the residual read -2.747 mV at 20 ps, -3.393 mV at 10 ps and -3.393 mV at 5 ps, the offset before trim 3.071, 2.392 and 2.336 mV, code 0 and ``cal_ns`` within 0.002 ns in all three
     - 223,154 against 135,199 iterations, a cost added to correct the fast corner

Calibrate: what was tried
-------------------------

Each attempt was run against the deck's 20 ps setting at typ and fast_cold, the corner where the step matters most, both at once (``signoff sim``, extracted core).

.. list-table::
   :header-rows: 1

   * - attempt
     - residual at typ and fast_cold, against -3.035 and -2.747 mV at 20 ps
     - iterations at typ, against 137,199
     - kept
   * - a 30 ps step
     - -3.391 and -1.968 mV (0.36 and 0.78 mV off). At slow_hot and slow_cold -3.128 and -2.765 mV, 0.01 and 0.08 mV off
     - 99,282
     - no
   * - a 25 ps step
     - -2.396 and -1.363 mV
     - 114,868
     - no
   * - a step locked to the LO period, 1/16 of it (25.6 ps) and 1/12 (34.2 ps)
     - -1.272 and -2.967 mV at 1/16, -3.216 and +2.306 mV at 1/12
     - 113,154 and 89,470
     - no
   * - ``method=gear`` at 30 and 40 ps (typ only)
     - -0.129 and -2.582 mV
     - 106,610 and 103,818, with 3,737 rejected points at 40 ps
     - no
   * - ``reltol=1e-2``, 20 ps
     - -3.036 and -2.800 mV
     - 134,611
     - no, 2 % saved
   * - ``vntol=1e-5`` with ``abstol=1e-10``, and ``vntol=1e-5`` alone, at 30 ps (typ only)
     - -3.415 and -3.391 mV, against -3.391 mV at 30 ps
     - 98,331 and 99,086, against 99,282 at 30 ps
     - no

A coarser step moves the residual erratically, by up to 5 mV, so the maximum step is not a lever for this deck. The iterations a point (3.7 to 4.0) did not respond to looser tolerances. The deck's length is set by the reconnection tail of the mismatch samples, which must move under 1 mV over the last R_F C_F, and the drift rule of the design review's R12 stays. No saving was found for the calibrate runs, and their budget of 85 CPU-minutes is missed.

Result
------

The CI run on ed9d1d9, with these changes, took 229.8 CPU-minutes in 36 minutes on 8 cores of the same Xeon, about 115 minutes on two cores of that speed. The model bench printed 3.6 to 3.9 CPU-minutes a corner, and 3.7 to 4.1 under its planted fault. By the wall time of the run folders, the calibrate runs took about 137.5 CPU-minutes, the step bench 35.0, the gain bench 10.8, the model with its fault 30.4 (printed) and everything else 16.0. The budget of 150 CPU-minutes is missed, mostly by the calibrate runs, for which no saving was found, and by the model, and it stands in the pending list. A machine that runs this day's total at a fifth less speed on two cores passes 120 minutes.
