Calibrate cost after the DAC rebuild
====================================

The summing-node DAC took the whole-circuit netlist from 321 to 230 MOS, but a calibrate run at typ only fell from 33.9 to 22.5 CPU-minutes (both runs on this machine, one thread each), a third rather than the half that was needed. Runs of the first 60 ns of the same deck show where the rest goes:

.. list-table::
   :header-rows: 1

   * - deck
     - median step
     - CPU
   * - as generated
     - 5.5 ps
     - 117 s
   * - the 13 kit buffers of ``sar_logic`` replaced by 1 ohm
     - 5.5 ps
     - 80 s
   * - ``sar_logic`` replaced by fixed sources at its reset outputs
     - 14 ps
     - 37 s

The bridges and the d_cosim instance hold the analog step near 5.5 ps even between clock edges, where the channel alone takes 14 to 20 ps. The kit buffers cost time on every step but do not set it. The next saving is in how the logic joins the analog deck, not in the transistor count.

The cause is in ngspice itself. Any XSPICE instance (a bridge, a gate or d_cosim) lowers the truncation tolerance of the whole circuit from 7 to 1, ``.option trtol`` does not change it, and only the ``xtrtol`` variable sets it back. The calibrate deck now sets ``xtrtol=7`` in its control section before the transient, and a parameter of the same name lets a reference run keep the tolerance at 1. Two runs at slow_cold with ``rfamp=0``, made side by side on the 2.0 GHz Xeon with one thread each, compare the deck with a reference at ``reltol=1e-4`` and ``xtrtol=1`` (calibrate bench, ``signoff sim`` at slow_cold, extracted core):

.. list-table::
   :header-rows: 1

   * - run
     - time points
     - CPU
     - residual
     - code
     - ``cal_ns``
   * - deck, ``reltol=5e-3``, ``xtrtol=7``
     - 37,344
     - 376 s
     - -2.848 mV
     - 0
     - 445.59
   * - reference, ``reltol=1e-4``, ``xtrtol=1``
     - 222,734
     - 2,684 s
     - -2.923 mV
     - 0
     - 445.58

The CPU figures are those of the whole ``signoff sim`` command, which includes a few seconds of extraction. The deck with and without the variable was then run side by side at slow_cold, one thread each (``signoff sim`` with ``--at xtrtol=1`` and ``--at xtrtol=7``, ``reltol=5e-3``, extracted core). It took 722 CPU-seconds at a tolerance of 1 and 442 at 7, with the residual at -2.911 and -2.848 mV, code 0 in both and ``cal_ns`` at 445.593 and 445.588, so the variable saves about 39 % of a calibrate run.
