clk_pin: load of the clk pin at 20 mhz, strobe enabled and stopped
.include ../../spice/clk_buf.spice
.include ../../spice/strongarm.spice

.param env=1

vdd vdd 0 {vdd}

* 20 mhz clock, 50 ohm, 30 ps edges
vclk clks 0 pulse(0 {vdd} 5n 30p 30p {25n-30p} 50n)
rclk clks clk 50

ven en 0 {env*vdd}

xclk clk en strobe clk_dly vdd 0 clk_buf

* the latch as the strobe's load, its inputs at the output common mode
vinp inp 0 {0.5*vdd+1m}
vinn inn 0 {0.5*vdd}
xcmp inp inn strobe q qb vdd 0 strongarm

* with the strobe stopped the sr latch would start balanced, so it starts in the state of its input
.ic v(q)={vdd} v(qb)=0

* wire loads as in tune_null, and one kit buffer input on the delayed clock
cwst strobe 0 20f
cwcd clk_dly 0 12f

.control
set num_threads=1
save v(clks) v(clk)

foreach state 1 0
  alterparam env=$state
  reset
  tran 5p 100n 0 10p
  write clk_pin_{$state}.raw v(clks) v(clk)
end
.endc
.end
