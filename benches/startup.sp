startup: channel start-up from a 10 us supply ramp, calibration mode as after reset
.include include/channel.sp

.param tramp=10u

* supply ramp from zero, so the operating point at t = 0 has every node at 0 v
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* lo held in one phase, on the supply as the lo driver would be
vlop lops 0 pwl(0 0 {tramp} {vdd})
vlon lons 0 0
rlop lops lop 50
rlon lons lon 50

* rf port terminated
rrfp rfp 0 100
rrfn rfn 0 100

* calibration mode from the logic's reset state, which rises with the supply, code 0, latch idle
vcal cal 0 pwl(0 0 {tramp} {vdd})
vdone done 0 0
.include include/code0.sp

xdut rfp rfn lop lon outp outn cal done sign m5 m4 m3 m2 m1 m0 strobe cmp vdd 0 channel

.include include/load.sp

* trapezoidal, because gear stopped with "timestep too small" 6.16 us into the ramp at ss, 1.08 V,
* -40 C with bcs passives
.option method=trap reltol=1e-4
.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(xdut.xopen.xbias.nb) v(xdut.xopen.vicm)

* 20 us after the ramp, since the last 2 us set the final values and a slow tail must show as a number
tran 1n 30u 0 5n
write startup.raw v(vdd) v(outp) v(outn) v(xdut.xopen.xbias.nb) v(xdut.xopen.vicm)
.endc
.end
