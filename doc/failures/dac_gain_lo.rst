DAC step with the LO running
============================

With the LO held the DAC step is 10.2 mV at typ, but calibrate runs with the LO running show 7.7 mV. The commutated source loads each virtual ground with about 130 ohm, so the loop's DC gain falls to about 7 with an OTA DC gain of 43 dB. The DAC range shrinks to about 490 mV, and a slow tail of about 8 % follows each trial, set by C_F and its 1 kohm tracking path on the output. The fix is the folded-cascode OTA, whose loaded DC gain is 65.6 to 76.0 dB over the corners (loop bench, schematic). The MSB step with the LO running is now 331 mV at typ (step bench, schematic), 32 steps of 10.3 mV.
