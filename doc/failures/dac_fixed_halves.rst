Sign step of the summing-node DAC
=================================

The first cut of the DAC with one sign cross-switch wired the fixed halves of the cells straight to the summing nodes, while the steered halves reached them through their bit switches. At code 0 the halves then cancelled only to 6.8 % of an LSB, because the steered cells sat a few mV nearer their knee, and that remainder changed sign with the cross-switch: the step from -0 to +0 was 13.5 % of an LSB at typ in a DC sweep of the DAC alone. The fixed halves now reach the summing nodes through always-on switches of the same size per finger, and the step is 1.2 % of an LSB at typ and 0.6 % at slow_cold.
