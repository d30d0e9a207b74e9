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

