Receive margin with cascode compensation
========================================

The first sizing of the folded-cascode OTA gave 45.9 deg of receive margin at fast_cold, with the loop crossing at 279 MHz, although the OTA's receive GBW was only 192 MHz. The compensation capacitors return to the fold nodes, which look into the cascodes through about 850 ohm at fast_cold. Above about 100 MHz the 1.94 pF switched part has the lower impedance, so the input pair drives the output through it directly, and the OTA's gain stops falling near -3 dB between 200 and 300 MHz. Raising the switched part to 2.4 pF puts the receive GBW at 94 to 165 MHz over the corners, and the receive margin is now 73.0 to 85.8 deg (loop bench at the four corners, schematic).
