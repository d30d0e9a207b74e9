Model bench cost
================

A model run at typ took 5.4 to 5.5 CPU-minutes on the 2.0 GHz Xeon under load, against a target of 1.5. The transistor gain run took 136 CPU-seconds, the 30-channel mismatch run 103 to 108, the latch search 58, the DAC run 12 and the OTA run 10, and the other block runs under 2 each. Each lever below was run beside the setting that it would replace, both at once on the same machine, on the decks that the model bench composes. The slow_cold pairs used decks of the typ run with the slow_cold model sections, temperature and supply put in by hand.

.. list-table::
   :header-rows: 1

   * - lever
     - corner
     - figure, before and after
     - time points, before and after
     - CPU seconds, before and after
     - kept
   * - gain run at a 20 ps maximum step in place of 12 ps
     - typ
     - 21.7738 and 21.7289 dB
     - 3557 and 3530 in the first phase, 156 and 867 rejected
     - 137.5 and 142.7
     - no
   * - gain run of 30 ns, averaged from 20 ns, in place of 40 ns from 30 ns
     - typ
     - 21.7738 and 21.6765 dB
     - 3557 and 2667 in the first phase
     - 112.9 and 73.2
     - no
   * - gain run without its 270 deg phase
     - slow_cold
     - 21.78953 and 21.78957 dB
     - 3412, 3413 and 3413 in both, the fourth phase dropped
     - 125.3 and 85.6
     - yes
   * - latch search with KLU in place of Sparse
     - typ
     - trip points equal, mean -0.5467 mV, sigma 2.4584 mV
     - 678 in both
     - 58.5 and 54.7
     - no
   * - the same
     - slow_cold
     - trip points equal, mean -0.4800 mV, sigma 2.1013 mV
     - 678 in both
     - 51.6 and 53.3
     - no
   * - latch search at a 40 ps step in place of 20 ps, with KLU
     - typ
     - one trip point moved by 0.40 mV, mean -0.5467 and -0.4933 mV
     - 678 and 420, 0 and 12 rejected
     - 55.7 and 46.3
     - no
   * - mismatch sweep in four steps in place of one from calibration to receive
     - typ
     - 1120 and 1147 Newton iterations
     - DC, 2 and 5 points
     - 93.1 and 90.3
     - no

The gain run's step is set by the truncation error at the LO edges near 11 ps, not by its 12 ps limit, so a larger limit only adds rejected points and moved the gain by 0.045 dB. A shorter run reads 0.1 dB low because the loop's tracking tail has not settled, which is twice the 0.05 dB that a saving may move it. The 270 deg phase can go because the offset and the tone's own DC term are equal in every phase, so the mean of the 0 and 180 deg levels stands in for it. On the typ run's four phases, the three-phase formula gave 21.7739 dB against 21.7738 dB. KLU saved 6 % at typ and cost 3 % more at slow_cold, which is within the spread of side-by-side runs on this machine, so the latch search stays on Sparse. The mismatch run spends about 20 s setting up thirty channels with their own mismatch parameters and most of the rest in dynamic gmin stepping at the first point, where the PSP models' internal noise nodes leave the matrix singular, and the step between the modes costs little. No lever on it was found in the time given.
