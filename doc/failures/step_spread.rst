MSB step over the corners
=========================

The DAC step should track the supply alone: about 288 mV for the MSB at 1.08 V, 320 mV at 1.2 V and 352 mV at 1.32 V. The step bench on the schematic gave 276 mV at slow_cold, 282 mV at slow_hot, 331 mV at typ and 386 mV at fast_cold, so fast_cold is 10 % above the supply's share and misses the 370 mV row. The V-to-I servo in ``bias`` has a DC loop gain of only about 10 (19.7 dB at slow_cold from the loop bench's ``ref`` loop), because its NMOS pass device needs its gate near 0.95 V at 1.08 V, which the amplifier's PMOS pair cannot reach. Its error therefore moves with the corner.

A second attempt let the servo amplifier drive the PMOS mirror gates directly, with the pass device removed. The loop gain rose, but the amplifier's two mirror drains then sat 0.16 to 0.51 V apart, and the systematic offset put ``vs`` 14 mV above its reference at typ and 25 mV above at fast_cold. The half unit read from the modes bench rose to 5.55 mV at typ and 6.52 mV at fast_cold, which scales to an MSB near 355 and 417 mV, so the change was reverted without a step run. A servo amplifier with balanced drains (a folded or two-stage amplifier) is the next attempt. The row stays on the pending list until then.
