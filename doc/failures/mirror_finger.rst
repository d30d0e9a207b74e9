CMFB mirror drawn with narrow fingers
=====================================

The first drawn CMFB split its diode ``xmp`` (23 um, one finger) into four fingers of 5.75 um. The OTA's output-stage PMOS that it mirrors into have 23 um fingers, so the ratio was no longer ten. The extracted CMFB put ``cmc`` 71 mV higher at slow_hot and halved the output-stage current (544 against 1107 uA in ``cmfb_sense``), and the channel's hd3 fell from -83.0 to -65.7 dBc at slow_hot (hd3 bench, quad and CMFB extracted). The same shift appeared on the schematic with ``xmp`` written as four 5.75 um devices, so it is the model's width dependence, not the wiring. ``xmp`` is now one 23 um finger in a row of its own, and the extracted channel reads -82.9 dBc at slow_hot. Every mirror in the drawn cells keeps the finger width of the device it copies.
