Search bench blind to the outputs in receive
============================================

The search bench kept only the last fall of ``cal`` and ``strobe_en`` and checked the frozen code once, one period after ``done``. A change of the RTL in which the flop behind ``cal`` toggles on every falling edge after ``done``, so that C_F is switched at 10 MHz in receive, passed it with 0 failures of 179,520 checks, and passed the reset test too.

The bench now steps a reference model of the search on every edge of the logic clock and compares all ten output bits with it 1 ps after every rising and falling edge, during the search and for four periods after ``done``, and it fails any output that changes between edges. That change is kept as ``tests/cases/sar_cal_toggle.patch``, on which the bench reports 112,200 failures.
