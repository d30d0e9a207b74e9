Self-mixing cases
=================

``make rfamp`` runs the calibrate bench at typ with an RF tone at the LO frequency standing for LO self-mixing through the LNA. The tone has a differential EMF of ``rfamp`` through the 200 ohm source, at the phase of a sine (``rfphase=0``). These cases were rows at typ until the boundary rows at slow_cold replaced them in CI. The figures below come from one such run on the revision whose figures the README gives, with the quad, OTA and CMFB extracted and the run ending at 740 ns.

.. list-table::
   :header-rows: 1

   * - rfamp
     - before trim
     - code
     - residual
     - 500 ns after release
     - result
   * - +93.5 mV
     - -625.2 mV
     - +63
     - +3.75 mV
     - +5.68 mV
     - **failed**: the output still moved 1.52 mV over the last R_F C_F of the run
   * - +35 mV
     - -232.5 mV
     - +23
     - +0.51 mV
     - +0.91 mV
     - met
   * - -35 mV
     - +236.4 mV
     - -23
     - +3.19 mV
     - +1.82 mV
     - met
   * - -93.5 mV
     - +628.3 mV
     - -63
     - +0.27 mV
     - -2.38 mV
     - **failed**: the output still moved 1.44 mV over the last R_F C_F of the run

Both 93.5 mV cases fail the drift rule, not the offset limit. Their untrimmed offsets are at the edge of the DAC's range, and the search ends at the full-scale codes +63 and -63. Their residuals were read anyway, with the drift window cut to 5 ns. On the earlier revision, on the schematic with the run ending at 660 ns, only the +93.5 mV case failed (1.06 mV, code +52, untrimmed -536.4 mV). The tail at full scale has not been analysed yet, and the cases are on the pending list.
