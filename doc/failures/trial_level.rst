Trial error against an unsettled level
======================================

The step bench first read the trial error against the output 160 ns after the step. That suited the 47 ns tracking tail of 1.15 kohm, which gave 2.91 mV at slow_hot, but once the tracking resistors were doubled to 2.3 kohm the tail lasted about 100 ns and was still moving at 160 ns, so the figure fell to 2.17 mV while the error itself had hardly changed. ``meas.step`` now extrapolates the final level from three readings spaced over the second half of the window, where the fast loop has settled, as the sum of the tail's geometric series. On the same raw files the trial error is 2.75 mV at slow_hot, 1.81 to 1.85 mV at typ and slow_cold and 1.13 mV at fast_cold (step bench in the CI run, schematic). The slow_hot row is missed, after two attempts (1.15 and 2.3 kohm), and stays on the pending list. The tail is the output's current into C_F through the tracking path, so the next attempt is a tracking path that draws less of each step, not a longer window.
