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
     - -621.4 mV
     - +63
     - -0.17 mV
     - +1.18 mV
     - 0.40 mV
     - met
   * - +35 mV
     - -232.5 mV
     - +23
     - -1.83 mV
     - -1.79 mV
     - 0.03 mV
     - met
   * - -35 mV
     - +235.8 mV
     - -24
     - -4.69 mV
     - -5.61 mV
     - 0.25 mV
     - met
   * - -93.5 mV
     - +624.2 mV
     - -63
     - +3.49 mV
     - +1.14 mV
     - 0.63 mV
     - met

The two 93.5 mV cases put the untrimmed offset at the edge of the DAC's range, and the search ends at the full-scale codes +63 and -63.

On the revision before, at tolerance 5e-3, both 93.5 mV cases failed the drift rule (1.52 and 1.44 mV). A scratch run of the +93.5 mV case to 1300 ns at 5e-3 showed why: after 700 ns, its averages over eight LO periods stayed within 3.3 to 3.9 mV, but its averages over one LO period, which the drift rule reads, jumped by up to 0.5 mV from one 5 ns step to the next. The rule still read 1.14 mV over the last R_F C_F of that run. With a 94 mV tone the output carries about 8 mV peak to peak of LO ripple, and at 5e-3 the solver's time points leave that much noise in a one-period average. The same case at 1e-3 read 0.44 mV, with one-period averages that fall smoothly. The calibrate bench therefore takes ``reltol`` as a parameter, and ``make rfamp`` sets it to 1e-3. CI's runs keep 5e-3, since their tones are at most 20.4 mV.
