Standing half LSB
=================

A behavioural run of the search logic with the half unit on through every trial left residuals of one polarity, from 0 to 1 LSB (+9.4 mV at +316.5 mV untrimmed). A truncating search already leaves 0 to 1 LSB, and a half unit present during the trials only moves every threshold with it. The half unit in the DAC is enabled once the code is frozen, which centres the residual at plus or minus half an LSB. It first switched on with ``cal`` low, in receive, where it settled with R_F C_F and was only a third there 500 ns after release. It now switches on with ``done``, at the start of the catch-up slot, and settles on the fast loop before C_F reconnects.
