Latch search read through a held SR latch
=========================================

The model's latch search read each latch's q at the end of a 2 ns run, and the SR latch holds its previous decision until the StrongARM resolves. A first cut of the read check required the StrongARM's outputs to be apart by half the supply at the read and q to agree with them. On a scratch copy of the latch deck at slow_cold, with the typ output common mode of 611 mV put in by hand in place of the 495 mV that the channel reads there, instance 26 failed the second part at read 6: its StrongARM had decided low, with the outputs of every latch at least 972 mV apart at every read, while q still read 1.12 V. Read at q, that trip point would have come out up to 0.4 mV wrong without a warning. The same check passed at typ and in the model bench's own run at slow_cold.

The search now takes each decision from the StrongARM's outputs, fails the bench with the instance and read named when they are less than half the supply apart, and prints the smallest separation (``latch_split_min_mv``) and the number of reads at which q had not followed yet (``latch_q_late_reads``). In the channel the logic reads ``cmp`` at the delayed clock, 3.95 to 6.46 ns after the strobe (timing bench), so a q that is late at 2 ns does not reach the search.
