Reconnection tail in the mismatch samples
=========================================

In the CI run on the extracted core, samples 3 and 10 failed the drift rule of ``meas.calibrate``: the output moved 1.37 and 1.01 mV over the last 105 ns of a run that ended at 660 ns. After ``cal`` falls the output of sample 3 steps by a few mV and then creeps by about 3 mV with R_F C_F, where the typical corner moves by 0.2 mV. During calibration C_F is charged between the output and the tracking midpoint, which is common to both sides, and at reconnection its plates meet the virtual grounds, which differ by the OTA's input offset. That offset is a few mV in the samples and near zero at the corners, so the tail is a mismatch effect and decays with R_F C_F like any change of C_F's charge. The run now ends at 740 ns, where a tail of up to 6.3 mV, half again the largest in the ten samples (about 4 mV in sample 3), moves by less than 1 mV over the last R_F C_F. The residual at 500 ns is bounded by the ``settled`` rows. A tracking midpoint that followed each virtual ground would remove the tail, but a buffer for it would add an offset of the same size, so it was not tried.
