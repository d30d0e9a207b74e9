DAC step size
=============

The step came out 1.3 % low at typ. The L = 2 um array cells sit at a lower drain voltage than their reference diodes, so the sinks lost 3.9 % and the sources gained 1.4 %. The reference diode fingers are now 4 % narrower (NMOS) and 1.5 % wider (PMOS) than the array cells, which brings the step within 0.1 % at typ.

The NMOS reference now has a cascode that holds its drain near the array drains, and its fingers are as wide as the array cells (failure note "MSB step over the corners").
