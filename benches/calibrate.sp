calibrate: tune_null with the sar in d_cosim, lo running, rf terminated
.include include/top.sp

.param rfamp=0

vdd vdd 0 {vdd}

.include include/lo_run.sp

* 20 mhz clock, rising edges at 10 ns + k 50 ns
vclk clks 0 pulse(0 {vdd} 10n 30p 30p {25n-30p} 50n)
rclk clks clk 50

* reset released 7 ns after the clock edge at 60 ns, just after the delayed edge, the slowest case
vrst rsts 0 pwl(0 0 67n 0 67.03n {vdd})
rrst rsts rst_n 50

* rf source, 200 ohm differential; rfamp is the emf of a tone at the lo frequency
vrfp rfsp 0 sin(0 {rfamp/2} {flo})
vrfn rfsn 0 sin(0 {-rfamp/2} {flo})
rrfp rfsp rfp 100
rrfn rfsn rfn 100

xdut rfp rfn lop lon clk rst_n outp outn done vdd 0 tune_null

.include include/load.sp

.control
set num_threads=1
save v(outp) v(outn) v(rst_n) v(done) v(vdd) i(vdd) v(xdut.sign) v(xdut.m5) v(xdut.m4) v(xdut.m3) v(xdut.m2) v(xdut.m1) v(xdut.m0)
tran 20p 700n 0 20p
let sign = v(xdut.sign)
let m5 = v(xdut.m5)
let m4 = v(xdut.m4)
let m3 = v(xdut.m3)
let m2 = v(xdut.m2)
let m1 = v(xdut.m1)
let m0 = v(xdut.m0)
write calibrate.raw v(outp) v(outn) v(rst_n) v(done) v(vdd) i(vdd) sign m5 m4 m3 m2 m1 m0
.endc
.end
