Receive margin lost to wiring at the second-stage gates
=======================================================

The first drawn OTA ran every row's tracks from the left end of its ring to the column channel, and placed the columns of xp and xn side by side. The extracted netlist held 22 fF between xp and xn and about 60 fF more on each of them, and the channel's receive loop margin fell from 72.9 to 37.2 deg at fast_cold (loop bench, OTA extracted), against 50 deg. Removing only the xp-xn coupling from the netlist gave 66.5 deg, and scaling every capacitor on xp and xn by 0.5, 0.75 and 1 gave 70.9, 48.2 and 36.4 deg, so the margin falls off steeply once the second-stage gates carry more than about 45 fF of wiring. Each row's devices now sit at its right end, next to the channel, two quiet columns separate the halves of every differential net, and xp and xn have the columns nearest the rows. The extracted netlist holds 37 fF on xp and 45 fF on xn, and the margin reads 69.7 deg at fast_cold. The steep fall remains a property of the cascode compensation and is the first thing to recheck after any change to the OTA's wiring.
