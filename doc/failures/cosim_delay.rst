d_cosim delay below the routed logic
====================================

The d_cosim model of ``sar_trim`` delayed its outputs by 50 ps, where the routed logic takes 0.28 to 0.82 ns from its clock pin to its outputs over the fast and slow Liberty corners, clock tree and 5 % derate included (``make flow``, ``report.tcl``). Every trial in the channel runs therefore started up to 0.77 ns earlier than the routed logic would start it, and had that much more time to settle before the strobe.

The delay is now 0.82 ns, the slow corner's latest output, because a later code change leaves each trial less time to settle. The calibrate bench at typ (``signoff sim`` with ``rfamp=0`` and ``rfphase=0``, extracted core) gave these figures before and after the change:

.. list-table::
   :header-rows: 1

   * - d_cosim delay
     - before trim
     - residual
     - code
     - ``cal_ns``
     - ``catchup_ns``
   * - 50 ps
     - 2.0047 mV
     - -3.0345 mV
     - 0
     - 444.37
     - 24.296
   * - 0.82 ns
     - 2.0086 mV
     - -3.0339 mV
     - 0
     - 445.13
     - 24.296

``cal_ns`` moves by the added delay, and the residual by under 0.001 mV.
