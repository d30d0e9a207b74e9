Calibrate run time
==================

The first calibrate deck used ``method=gear`` with ``reltol=1e-4`` and advanced by 2 ps a step, so 1.3 us of LO would have taken over an hour on one core. With the default trapezoidal method and ``reltol``, and the LO written as a tanh-shaped square without breakpoints, a step is about 6 ps. The run was shortened to 700 ns, with reset released at 67 ns. One run at slow_cold still took 31.7 CPU-minutes on the 2.0 GHz Xeon of this project's CI, and the whole CI 112 minutes on 8 cores there, close to the 120-minute limit.

Three changes halve it. The DAC applies its sign once, through one cross-switch, which takes the whole netlist from 321 to 230 MOS, and the OTA redesign brings it back to 251. The reset is released at 17 ns and the run ends at 660 ns. The deck runs at ``reltol=5e-3``: over the first 60 ns of the first-cut deck, 2e-3, 3e-3 and 5e-3 cut the CPU time by 19, 29 and about 50 %, while a larger maximum step, ``method=gear``, a larger ``trtol`` or looser absolute tolerances did not help. On the same first-cut netlist at slow_cold the residual read -8.7595 mV at the default tolerance, -8.7607 mV at 5e-3 and -8.7595 mV in a reference run at ``reltol=1e-4`` with a 5 ps maximum step. An intermediate revision of the present design read 7.6359 mV at 5e-3 and 7.6354 mV in the same kind of reference run.

The logic's bridges and the d_cosim instance still hold the step near 5.5 ps between clock edges, where the channel alone takes 14 to 20 ps (see the note on the calibrate cost after the DAC rebuild). Longer bridge edges and a longer d_cosim delay did not change it.
