Receive margin at slow MOS, best-case passives and hot
======================================================

``make crossed`` also runs the loop and step benches at each crossing with the supply at 1.08 V and the temperature at 85 C, because two project rows move the fast corner there. At slow MOS with best-case passives, 1.08 V and 85 C, the receive loop margin was 36.1 deg with the OTA extracted, against 50 deg. On the schematic it was 42.8 deg before the change in "Cascode room at fast MOS, low supply and hot" and 56.3 deg after it.

The receive loop gain there has a shelf. It falls at 20 dB a decade to about 100 MHz, then stays between +1.8 and +0.6 dB up to 250 MHz before its phase drops. The crossing had moved from below the shelf to its far end: 112 MHz at slow_hot, where the shelf sits at -0.9 dB, and 275 MHz at this crossing. The receive compensation returns through the cascodes' sources, so above the zero of that path the forward gain flattens at a level set by the input pair's gm over the cascodes' gm.

The first fix gave the load sources three references instead of two, which raised the cascode current from 51 to 75 uA at typ. The margin at the crossing rose to 83.5 deg. But the fold's loop-set sinks took up the difference, and the second stage, whose current the local common-mode loop ties to theirs, went from 580 to 760 uA. The CMFB then held the virtual grounds 47 mV lower at slow_hot (0.178 V against 0.224 V, in an operating point of the step_op deck), and the MSB step fell from 280.1 to 274.8 mV.

The fixed sinks now take five references instead of four, so the extra cascode current comes from them. The loop-set sinks, the second stage and the virtual grounds' common mode are back at their old levels, and the MSB step reads 279.0 mV on the schematic at slow_hot.

Loop bench results with the OTA extracted:

- the margin at this crossing is 81.6 deg;
- the worst receive margin over the locked corners is 77.6 deg (fast_cold);
- the worst calibration margin is 51.0 deg, at this crossing.

The loaded DC gain falls by about 1 dB and is 61.4 dB at the crossing fast MOS, 1.08 V, 85 C. A middle case, with loads at two and a half references and fixed sinks at four and a half, gave 62.0 dB there, but only 63.7 deg at this crossing (81.3 deg on the schematic), with its crossing back on the shelf, and was not kept.
