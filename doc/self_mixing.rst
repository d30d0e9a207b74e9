Self-mixing cases
=================

``make rfamp`` runs the calibrate bench at typ with an RF tone at the LO frequency standing for LO self-mixing through the LNA. The tone has a differential EMF of ``rfamp`` through the 200 ohm source, at the phase of a sine (``rfphase=0``). These cases were rows at typ until the boundary rows at slow_cold replaced them in CI. The figures below come from one ``make rfamp`` run on the revision whose figures the README gives, with the quad, OTA and CMFB extracted, the run ending at 740 ns, and the solver's relative tolerance at 1e-3 (CI's calibrate runs use 5e-3).

.. list-table::
   :header-rows: 1

   * - rfamp
     - before trim
     - code
     - residual
     - 500 ns after release
     - drift over the last R_F C_F
     - result
   * - +93.5 mV
     - -611.8 mV
     - +62
     - +4.41 mV
     - +5.74 mV
     - 0.37 mV
     - met
   * - +35 mV
     - -228.5 mV
     - +23
     - +3.68 mV
     - +3.76 mV
     - 0.03 mV
     - met
   * - -35 mV
     - +232.2 mV
     - -23
     - -0.11 mV
     - -1.11 mV
     - 0.26 mV
     - met
   * - -93.5 mV
     - +615.1 mV
     - -62
     - -0.71 mV
     - -3.09 mV
     - 0.65 mV
     - met

The two 93.5 mV cases put the untrimmed offset near the edge of the DAC's range, and the search ends at codes +62 and -62, one below full scale.

On commit 8e8790e, at tolerance 5e-3, both 93.5 mV cases failed the drift rule (1.52 and 1.44 mV), at codes +63 and -63. A scratch run of the +93.5 mV case, on the revision with the first OTA change of "Cascode room at fast MOS, low supply and hot", to 1300 ns at 5e-3 showed why: after 700 ns, its averages over eight LO periods stayed within 3.3 to 3.9 mV, but its averages over one LO period, which the drift rule reads, jumped by up to 0.5 mV from one 5 ns step to the next. The rule still read 1.14 mV over the last R_F C_F of that run. With a 94 mV tone the output carries about 8 mV peak to peak of LO ripple, and at 5e-3 the solver's time points leave that much noise in a one-period average. The same case at 1e-3 read 0.44 mV, with one-period averages that fall smoothly. The calibrate bench therefore takes ``reltol`` as a parameter, and ``make rfamp`` sets it to 1e-3. CI's calibrate runs keep 5e-3. Their largest tone is 20.4 mV, in the boundary rows, and those runs moved 0.17 and 0.38 mV over the last R_F C_F in the CI run on 96b0250.
