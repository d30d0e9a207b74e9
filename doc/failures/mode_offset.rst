Offset that moves between modes
===============================

In the 10 mismatch samples at typ the offset 500 ns after release stays within 14.3 mV, but it then drifts with R_F C_F to up to 42.4 mV by 700 ns (sample 4). The trim is found in calibration, where sixteen first-stage load slices share the current, while receive runs on one 2/0.5 um slice, whose own mismatch is therefore barely trimmed. The OTA now runs the same currents in both modes, and only the switched part of its compensation capacitance and the C_F path change with ``cal``. The modes bench reads the output shift between the modes at a fixed code as under 0.001 mV in the 10 samples (schematic), against 4.9 to 57 mV with the first OTA in the same bench.
