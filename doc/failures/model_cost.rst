Model bench cost
================

A model run at typ took 5.4 to 5.5 CPU-minutes on the 2.0 GHz Xeon under load, against a target of 1.5. The transistor gain run took 136 CPU-seconds, the 30-channel mismatch run 103 to 108, the latch search 58, the DAC run 12 and the OTA run 10, and the other block runs under 2 each. Each lever below was run beside the setting that it would replace, both at once on the same machine, on the decks that the model bench composes (before and after in each cell). The first slow_cold latch pair used the typ decks with the slow_cold models, temperature and supply put in by hand, and the other slow_cold pairs used the decks of a model run at slow_cold.

.. list-table::
   :header-rows: 1

   * - lever
     - corner
     - figure
     - time points or Newton iterations
     - CPU seconds
     - kept
   * - gain run at a 20 ps maximum step in place of 12 ps
     - typ
     - 21.7738 and 21.7289 dB
     - 3557 and 3530 points in the first phase, 156 and 867 rejected
     - 137.5 and 142.7
     - no
   * - gain run of 30 ns, averaged from 20 ns, in place of 40 ns from 30 ns
     - typ
     - 21.7738 and 21.6765 dB
     - 3557 and 2667 points in the first phase
     - 112.9 and 73.2
     - no
   * - gain run without its 270 deg phase
     - slow_cold
     - 21.78953 and 21.78957 dB
     - 3412 points a phase in both
     - 125.3 and 85.6
     - yes
   * - three-phase gain run at reltol 2e-3, 12 ps step
     - typ
     - 21.7739 and 21.7714 dB
     - 3557 and 3342 points in the first phase, 156 and 0 rejected
     - 105.2 and 98.6
     - no, see the next row
   * - three-phase gain run at reltol 2e-3 and a 20 ps step
     - typ
     - 21.7739 and 21.7403 dB
     - 3557 and 2315 points in the first phase, 156 and 221 rejected
     - 100.3 and 74.9
     - yes
   * - the same
     - slow_cold
     - 21.7896 and 21.7795 dB
     - 3412 and 2048 points in the first phase, 56 and 30 rejected
     - 111.9 and 70.3
     - yes
   * - latch search with KLU in place of Sparse
     - typ
     - trip points equal
     - 678 points in both
     - 58.5 and 54.7
     - no
   * - the same
     - slow_cold
     - trip points equal
     - 678 points in both
     - 51.6 and 53.3
     - no
   * - latch search at a 40 ps step in place of 20 ps, with KLU
     - typ
     - one trip point moved by 0.40 mV
     - 678 and 420 points, 0 and 12 rejected
     - 55.7 and 46.3
     - no
   * - latch strobe at 0.1 ns and a 1.6 ns run in place of 0.5 ns and 2 ns
     - typ
     - trip points equal
     - 678 and 558 points
     - 62.3 and 59.6
     - no
   * - latch search with gminfactor=100
     - typ
     - trip points equal
     - 3037 and 3120 iterations
     - 56.7 and 54.3
     - no
   * - latch search with noopiter
     - typ
     - trip points equal
     - 3037 and 2431 iterations, 1951 of them in the transients in both
     - 57.2 and 47.4
     - yes
   * - the same
     - slow_cold
     - trip points equal
     - 678 points in both
     - 60.1 and 44.5
     - yes
   * - mismatch sweep in four steps in place of one from calibration to receive
     - typ
     - offsets equal
     - 1120 and 1147 iterations
     - 93.1 and 90.3
     - no
   * - mismatch run with a nodeset of every channel node from the DAC run's operating point
     - typ
     - offsets equal
     - 1120 and 594 iterations
     - 105.6 and 174.5
     - no
   * - mismatch run with noopiter
     - typ
     - offsets equal
     - 1120 and 1118 iterations
     - 103.5 and 104.8
     - no
   * - mismatch run with gminsteps=0, source stepping in place of gmin stepping
     - typ
     - source stepping failed and the run was stopped
     -
     -
     - no
   * - mismatch run with gminfactor=100
     - typ
     - offsets within 1e-7 mV
     - 1120 and 724 iterations
     - 99.6 and 71.1
     - no
   * - the same
     - slow_cold
     - offsets within 1e-7 mV
     - 867 and 681 iterations
     - 74.8 and 68.5
     - no
   * - the same
     - slow_hot
     - offsets within 1e-7 mV
     - 864 and 1014 iterations
     - 83.5 and 94.6
     - no
   * - the same
     - fast_cold
     - offsets within 1e-7 mV
     - 834 and 1147 iterations
     - 87.7 and 109.1
     - no
   * - mismatch run with gminfactor=1000 in place of 100
     - typ
     - offsets within 1e-7 mV
     - 724 and 972 iterations
     - 68.9 and 90.5
     - no
   * - mismatch run with gminfactor=30 in place of 100
     - typ
     - offsets within 1e-7 mV
     - 724 and 1155 iterations
     - 75.3 and 104.7
     - no
   * - DAC run with gminfactor=100
     - typ
     - levels equal
     -
     - 11.8 and 15.1
     - no
   * - DAC run with noopiter
     - typ
     - levels equal
     -
     - 13.0 and 8.4
     - yes
   * - the same
     - slow_cold
     - levels equal
     -
     - 15.4 and 14.0
     - yes
   * - OTA run with noopiter
     - typ and slow_cold
     - figures within 1e-8 of each other
     -
     - 9.2 and 7.6 at typ, 7.1 and 7.7 at slow_cold
     - no

The gain run's step is set by the truncation error at the LO edges near 11 ps, not by its 12 ps limit, so a larger limit alone only adds rejected points. At reltol 2e-3 the 12 ps limit binds instead, and a 20 ps limit then saves a quarter to a third of the run for a gain 0.034 dB lower at typ and 0.010 dB at slow_cold, within the 0.05 dB that a saving may move it. A shorter run reads 0.1 dB low because the loop's tracking tail has not settled. The 270 deg phase can go because the offset and the tone's own DC term are equal in every phase, so the mean of the 0 and 180 deg levels stands in for it. On the typ run's four phases, the three-phase formula gave 21.7739 dB against 21.7738 dB.

Every operating point of the DAC, OTA, gain and latch runs fails its first Newton attempt and falls back to dynamic gmin stepping, and ``noopiter`` skips the attempt. The mismatch run meets a singular matrix at the PSP models' internal nodes at once, so ``noopiter`` saves nothing there. A gmin step of 100 in place of 10 took fewer Newton iterations at typ and slow_cold but more at slow_hot and fast_cold, 2 CPU-seconds less over the four corners, so it was taken out again. The mismatch run also spends about 20 s reading thirty channels with their own mismatch parameters. KLU saved 6 % at typ and cost 3 % more at slow_cold, within the spread of side-by-side runs on this machine, so the latch search stays on Sparse, and the OTA run keeps its settings for the same reason.

With the kept levers the model bench took 3.88 CPU-minutes at typ, 3.28 at slow_hot, 3.36 at slow_cold and 3.34 at fast_cold (``signoff sim signoff/tune_null.toml model``, one run a corner, one after the other on the machine under load), against 5.49 at typ before them. That is about 28 CPU-minutes for the eight runs of CI, four corners and the rerun of the fault, against about 44. The kept levers left every figure as it was apart from the transistor gain. The target of 1.5 CPU-minutes a run is not reached. In those runs the gain run took 54 to 73 CPU-seconds, the mismatch run 67 to 106 and the latch search 39 to 47.

When the gain bench moved to ``reltol=5e-3`` with a 20 ps step (failure note "CI time on two cores"), the model's copy of it took the same settings in place of ``reltol=2e-3``. On 288c007 the transistor gain read 21.766 dB at typ and 21.421 dB at fast_cold, the gain error 0.14 and 0.11 dB, and the model bench took 4.0 and 3.6 CPU-minutes, the two runs side by side.
