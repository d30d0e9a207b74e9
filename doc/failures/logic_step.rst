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
