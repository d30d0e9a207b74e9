Slow tail in calibration mode
=============================

Each calibration step has a tail of about 56 ns carrying up to a fifth of the step, on top of the 5 ns loop. C_F and its 1 kohm tracking resistors load the output between about 4 and 40 MHz, where the OTA's second stage has little gain left, so the loop gain drops there. Cutting the tracking resistors to 100 ohm in a scratch copy shortened the tail to 24 ns. The gain bench runs 200 ns per phase because of it. With the folded-cascode OTA the tail left at the strobe, 40 ns after an MSB step, was still 2.9 mV at slow_hot against 2.5 mV, because the tracking resistors draw each step's current through the output. They are now 2.3 kohm, which halves that current, but the tail then lasts about 100 ns and still carries 2.75 mV at the strobe at slow_hot (see "Trial error against an unsettled level"). C_F also lags further behind the output, which the catch-up slot takes up. A cross-coupled pair that returned the differential part of that current to the outputs met the trial error but slowed start-up, and was taken out again (see "Trial error against an unsettled level").
