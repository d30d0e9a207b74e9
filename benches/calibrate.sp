calibrate: tune_null with the sar in d_cosim, lo running, rf terminated
.include include/top.sp

.param rfamp=0
.param rfphase=0

* timing: clock edges at tclock + k 50 ns, reset release, end of the run
* the delayed clock lags by 3 to 10 ns over corners, so the release at 17 ns falls just after the
* first delayed edge at every corner, which gives the longest search
* cal falls by 491 ns at the latest. C_F was charged against the tracking midpoint and meets the
* virtual grounds, which differ by the ota's offset, so a tail of up to about 6 mv in the mismatch
* samples decays with r_f c_f. Ending at 740 ns, a tail under 6.3 mv moves under 1 mv over the last
* r_f c_f (105 ns)
.param tclock=6n
.param trelease=17n
.param tstop=740n
* the step limit sets the time points. at fast_cold a 20 ps step reads the offsets 0.65 to 0.73 mv
* high against 10 and 5 ps runs, which agree within 0.06 mv, so the step is halved at 1.32 v. at typ,
* slow_hot and slow_cold 20 ps is within 0.07 mv of 10 ps, and a coarser step is not: 25 to 34 ps
* moved the residual by up to 5 mv, erratically with the step
.param tmax={vdd > 1.26 ? 10p : 20p}
.csparam tstop={tstop}
.csparam tmax={tmax}

* reltol 5e-3 halves the time points; against a reltol 1e-4 run the residual moved by under 0.5 mv.
* make rfamp runs at 1e-3, since at 5e-3 a 94 mv tone leaves about 1 mv of solver noise on the output
.param reltol=5e-3
.csparam reltol={reltol}

* the logic's xspice instances drop ngspice's truncation tolerance from 7 to 1, which held the step
* near 5.5 ps, and only the xtrtol variable restores it. A reference run sets xtrtol=1
.param xtrtol=7
.csparam xtrtol={xtrtol}

vdd vdd 0 {vdd}

.include include/lo_run.sp

* 20 mhz clock
vclk clks 0 pulse(0 {vdd} {tclock} 30p 30p {25n-30p} 50n)
rclk clks clk 50

* reset
vrst rsts 0 pwl(0 0 {trelease} 0 {trelease+30p} {vdd})
rrst rsts rst_n 50

* rf source, 200 ohm differential; rfamp is the emf of a tone at the lo frequency, rfphase its phase
* against a sine, so a corner's conversion phase can be matched
vrfp rfsp 0 sin(0 {rfamp/2} {flo} 0 0 {rfphase})
vrfn rfsn 0 sin(0 {-rfamp/2} {flo} 0 0 {rfphase})
rrfp rfsp rfp 100
rrfn rfsn rfn 100

xdut rfp rfn lop lon clk rst_n outp outn done vdd 0 tune_null

.include include/load.sp

.control
set num_threads=1
option reltol=$&reltol
set xtrtol=$&xtrtol
save v(outp) v(outn) v(rst_n) v(done) v(vdd) i(vdd) v(xdut.cal) v(xdut.sign) v(xdut.m5) v(xdut.m4) v(xdut.m3) v(xdut.m2) v(xdut.m1) v(xdut.m0)

* progress in 5 % steps of tstop, echoed between pauses
* the pauses count time points, because stop when time > t would put a breakpoint at t. each resume
* still changes the steps at the next source edge, which moved before_mv by up to 0.04 mv at typ and
* the other figures by under 0.001 mv. a resume after the end starts a new run, so the loop resumes
* only short of tstop
* the first pause logs "too many iterations without convergence". it is the stale code of the
* operating point's first newton attempt, which gmin stepping then solved: with uic the same pause
* logs "pause requested", and a 12 ns run paused at 50, 200 or 400 points took the same 616 points
* and 2283 iterations as one without a pause
let total = floor(tstop*1e9)
let mark = tstop/20
stop after 200
tran $&tmax $&tstop 0 $&tmax
let now = time[length(time)-1]
let last = 0
while now < tstop*(1 - 1e-6) & now > last
  if now >= mark
    let ns = floor(now*1e9)
    let percent = floor(100*now/tstop)
    echo calibrate: $&ns of $&total ns ($&percent %)
    let mark = (floor(20*now/tstop) + 1)*tstop/20
  end
  let points = ceil(length(time)*mark/now) + 1
  delete all
  if points < 1e6
    stop after $&points
  end
  resume
  let last = now
  let now = time[length(time)-1]
end
delete all

let cal = v(xdut.cal)
let sign = v(xdut.sign)
let m5 = v(xdut.m5)
let m4 = v(xdut.m4)
let m3 = v(xdut.m3)
let m2 = v(xdut.m2)
let m1 = v(xdut.m1)
let m0 = v(xdut.m0)
write calibrate.raw v(outp) v(outn) v(rst_n) v(done) v(vdd) i(vdd) cal sign m5 m4 m3 m2 m1 m0
.endc
.end
