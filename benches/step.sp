step: msb step of the trim dac from code 0 in each sign, calibration mode, lo running
.include include/channel.sp
.include sg13g2_stdcell.spice

* timing: sign edge, msb step, end of each run
* the sign is set one clock period before the msb trial, as the logic sets it; meas.step reads the
* settled level 160 ns after the step, three time constants of the tracking tail past the strobe
.param tsign=10n
.param tstep=60n
.param tstop=225n
* at 1.32 v the lo buffers' edges need a finer step, see the tolerance below
.param tmax={vdd > 1.26 ? 8p : 12p}
.param negative=0
.csparam tstop={tstop}
.csparam tmax={tmax}

vdd vdd 0 {vdd}

.include include/lo_run.sp

* rf port terminated, 200 ohm differential
rrfp rfp 0 100
rrfn rfn 0 100

* calibration mode, latch idle
vcal cals 0 {vdd}
vdone dones 0 0
vstb strobes 0 0
rcal cals cal 50
rdone dones done 50
rstb strobes strobe 50

* code pins from kit buffers, as from the logic; sign high gives -32, low +32
vsign signs 0 pwl(0 0 {tsign} 0 {tsign+50p} {vdd*negative})
vm5 m5s 0 pwl(0 0 {tstep} 0 {tstep+50p} {vdd})
vm4 m4s 0 0
vm3 m3s 0 0
vm2 m2s 0 0
vm1 m1s 0 0
vm0 m0s 0 0
rsign signs signa 50
rm5 m5s m5a 50
rm4 m4s m4a 50
rm3 m3s m3a 50
rm2 m2s m2a 50
rm1 m1s m1a 50
rm0 m0s m0a 50
xbsign sign signa vdd 0 sg13g2_buf_1
xbm5 m5 m5a vdd 0 sg13g2_buf_1
xbm4 m4 m4a vdd 0 sg13g2_buf_1
xbm3 m3 m3a vdd 0 sg13g2_buf_1
xbm2 m2 m2a vdd 0 sg13g2_buf_1
xbm1 m1 m1a vdd 0 sg13g2_buf_1
xbm0 m0 m0a vdd 0 sg13g2_buf_1

xdut rfp rfn lop lon outp outn cal done sign m5 m4 m3 m2 m1 m0 strobe cmp vdd 0 channel

.include include/load.sp

* the late readings need a steady time grid. with the tolerance control setting the steps they carried
* up to 0.3 mv of solver noise at the default reltol, and reltol 2e-4 took 6 ps steps on average. a
* loose reltol with a 12 ps step, which then binds, keeps the trial error within 0.025 mv of reltol
* 2e-4 at typ, slow_hot, slow_cold and fast mos at 1.08 v, with half the iterations. at fast_cold it
* read 0.18 mv off a reltol 1e-4 run, and an 8 ps step 0.007 mv
.param reltol=5e-3
.csparam reltol={reltol}
.control
set num_threads=1
save v(outp) v(outn) v(vdd) v(sign) v(m5) v(m4) v(m3) v(m2) v(m1) v(m0)
foreach polarity 0 1
  alterparam negative=$polarity
  reset
  option reltol=$&reltol
  tran $&tmax $&tstop 0 $&tmax
  write step_{$polarity}.raw v(outp) v(outn) v(vdd) v(sign) v(m5) v(m4) v(m3) v(m2) v(m1) v(m0)
end
.endc
.end
