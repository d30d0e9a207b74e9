model latch search on stand-in latches with known trip points
.param vdd=1.2
.csparam high=1.2

vdd vdd 0 {vdd}
vcm cm 0 0.6
vclk clk 0 pulse(0 1.2 0.5n 30p 30p 24.97n 50n)

* decides at +3 mV while the strobe is high, outa low for a high input
.subckt latch_plus inp inn clk q qb vdd vss
ba outa vss v = v(clk) > 0.6 ? (v(inp, inn) > 3m ? 0 : 1.2) : 1.2
bb outb vss v = v(clk) > 0.6 ? (v(inp, inn) > 3m ? 1.2 : 0) : 1.2
bq q vss v = v(inp, inn) > 3m ? 1.2 : 0
bqb qb vss v = 1.2 - v(q)
.ends

* decides at -5 mV
.subckt latch_minus inp inn clk q qb vdd vss
ba outa vss v = v(clk) > 0.6 ? (v(inp, inn) > -5m ? 0 : 1.2) : 1.2
bb outb vss v = v(clk) > 0.6 ? (v(inp, inn) > -5m ? 1.2 : 0) : 1.2
bq q vss v = v(inp, inn) > -5m ? 1.2 : 0
bqb qb vss v = 1.2 - v(q)
.ends

* the outputs never separate, and q follows the input as if it had
.subckt latch_undecided inp inn clk q qb vdd vss
ba outa vss v = 1.2
bb outb vss v = 1.2
bq q vss v = v(inp, inn) > 1m ? 1.2 : 0
bqb qb vss v = 1.2 - v(q)
.ends

* the strongarm decides at 0 V but q holds low
.subckt latch_held inp inn clk q qb vdd vss
ba outa vss v = v(clk) > 0.6 ? (v(inp, inn) > 0 ? 0 : 1.2) : 1.2
bb outb vss v = v(clk) > 0.6 ? (v(inp, inn) > 0 ? 1.2 : 0) : 1.2
bq q vss v = 0
bqb qb vss v = 1.2
.ends

.include instances.sp

.control
set num_threads=1
.include latch_search.ctl
.endc
.end
