Latch and delayed clock outside the SDC's window
================================================

The SDC assumed that the latch resolves 0.2 to 1 ns after the analog clock and that the logic's clock follows it by 3.9 to 6.2 ns, figures that no bench measured. The `timing` bench (``signoff sim`` at the four corners, schematic) measured the latch's clock-to-output on a 10 uV input at 1.339 ns at slow_cold and 1.223 ns at slow_hot, and the delayed clock at up to 6.46 ns at slow_hot, so the input delay of ``cmp`` was optimistic by about 0.5 ns. The slow corners are the cause: at slow_cold the channel's output common mode is only 0.495 V, which leaves the latch's input pair little overdrive, and at slow_hot the rppd and cap_cmim of the delay line are at their worst case.

The SDC now takes the strobe at most 0.2 ns, the latch at most 1.6 ns and the delayed clock 3.7 to 6.8 ns after the analog clock, which moves the maximum input delay of ``cmp`` from 47.1 to 48.1 ns. The flow's setup slack fell from 2.095 to 1.095 ns at the slow Liberty corner, and the hold slack stayed at 0.131 ns. Four project rows on the bench hold the measured figures to that window.

A 10 uV decision is also sensitive to the solver. At a 200 ps maximum step with the default tolerance the latch decided a 10 uV input the wrong way, so the bench runs at ``reltol=1e-5``, which gave 1.339 ns at slow_cold against 1.351 ns for the same deck at a 10 ps maximum step.
