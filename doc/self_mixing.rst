Self-mixing cases
=================

``make rfamp`` runs the calibrate bench at typ with an RF tone at the LO frequency standing for LO self-mixing through the LNA. The tone has a differential EMF of ``rfamp`` through the 200 ohm source, at the phase of a sine (``rfphase=0``). These cases were rows at typ until the boundary rows at slow_cold replaced them in CI. The figures below come from one such run on the schematic, on an earlier revision: before the quad, OTA and CMFB were drawn, before the cascodes on the DAC's references, and with the run ending at 660 ns. The cases have not been run again since.

.. list-table::
   :header-rows: 1

   * - rfamp
     - before trim
     - code
     - residual
     - 500 ns after release
     - result
   * - +93.5 mV
     - -536.4 mV
     - +52
     - +5.58 mV
     - +6.36 mV
     - **failed**: the output still moved 1.06 mV over the last R_F C_F of the run
   * - +35 mV
     - -201.4 mV
     - +19
     - +0.29 mV
     - +0.10 mV
     - met
   * - -35 mV
     - +200.3 mV
     - -19
     - -0.29 mV
     - -0.66 mV
     - met
   * - -93.5 mV
     - +533.0 mV
     - -52
     - -5.07 mV
     - -6.18 mV
     - met

The +93.5 mV case fails the drift rule, not the offset limit. Its residual was read anyway, with the drift window cut to 5 ns. Its reconnection tail has not been analysed yet, and the case is on the pending list.
