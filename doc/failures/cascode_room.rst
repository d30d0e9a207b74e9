Cascode room at fast MOS, low supply and hot
============================================

At the crossing of fast MOS, 1.08 V, 85 C and best-case passives (``make crossed``), the OTA's loaded DC gain was 57.6 dB against 60 dB, and the MSB trial error 3.48 mV against 2.5 mV. An operating point of the loop bench there showed the NMOS cascodes xm3c and xm4c in triode: 125 mV across them against a saturation voltage of 161 mV, with gm/gds of 6.4.

The fold nodes and the load sources are biased from stacks whose bottom device is in triode. Its drop scales with current over mobility, and at this crossing the reference current is 33 % above typ and the mobility is low, so the sinks took 161 mV of room above their saturation voltage and the loads 157 mV. The second-stage gates, which the local common-mode loop sets, sit lowest there (0.467 V), and the two cascodes were left 18 mV between them.

Three changes share the room out. xncs is 1.15 um wide instead of 1 um, which lowers the fold nodes by about 20 mV. xpcs is 2.6 um wide instead of 2 um, which lifts the load sources' drains by about 40 mV. The second stage and its sense devices are 20 % narrower (32 um and 0.8 um), so the same current needs a gate 34 mV higher. With these three changes alone, the loop bench with the OTA extracted read 62.4 dB at the crossing and 65.4 to 74.2 dB at the locked corners, and the step bench read 2.03 to 2.05 mV at the crossing. The fix in "Receive margin at slow MOS, best-case passives and hot" then took about 1 dB of gain, leaving 61.4 dB at the crossing. Both cases are now rows at fast_cold, with the supply and temperature moved, and the README gives their figures from the CI run.
