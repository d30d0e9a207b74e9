Open compensation plates at reconnection
========================================

In calibration the OTA's switched 2.4 pF compensation capacitors are open at the fold-node end, so their plates float and follow the output through the whole search. When ``cal`` fell, each plate was pulled to its fold node, and the charge of 2.4 pF times the search's output change had to come through the input pair. That moved the virtual grounds, drew charge through the source, and left a tail on C_F. In a channel run at slow_cold with a +16 code step during calibration, the output fell from 146.5 to 77.8 mV at reconnection and was still 11 mV short 200 ns later.

A first fix reset the plates to the sink reference's cascode source in the catch-up slot. That node could not take the charge, so the fold sinks lost their bias and the output common mode rose by 200 mV for the rest of the slot.

The plates are now shorted to each other in the catch-up slot, through two series switches on `done` and `cal`. Their common mode has held the fold voltage since receive, so each plate lands near its fold node, and the output stage supplies the charge. In the same run the output moves 3 mV at reconnection, from the catch-up lag that C_F has left, and drifts 1.2 mV over the next 200 ns.
