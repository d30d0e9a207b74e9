Receive margin at slow MOS, best-case passives and hot
======================================================

``make crossed`` also runs the loop and step benches at each crossing with the supply at 1.08 V and the temperature at 85 C, because two project rows move the fast corner there. At slow MOS with best-case passives, 1.08 V and 85 C, the receive loop margin was 36.1 deg with the OTA extracted (42.8 deg on the schematic before the change in "Cascode room at fast MOS, low supply and hot", 56.3 deg after it), against 50 deg.

The receive loop gain there has a shelf: it falls at 20 dB a decade to about 100 MHz, then stays between +1.8 and +0.6 dB up to 250 MHz before its phase drops. The crossing moved from below the shelf (112 MHz at slow_hot, where the shelf sits at -0.9 dB) to its far end (275 MHz). The receive compensation returns through the cascodes' sources, so above the zero of that path the forward gain flattens at a level set by the input pair's gm over the cascodes' gm.

The load sources now take three references instead of two, which raises the cascode current from 51 to 75 uA at typ. The fold's trimmed sinks take up the difference through the local common-mode loop, and the second stage's current follows them from 580 to 760 uA. In the loop bench with the OTA extracted, the margin at this crossing is 83.5 deg, the worst receive margin over the locked corners is 80.7 deg (fast_cold), and the worst calibration margin is 52.7 deg. The supply current rises by about 0.4 mA at typ.
