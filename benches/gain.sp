gain: dc conversion gain of the channel in calibration mode, rf tone at the lo frequency in four phases
.include include/channel.sp

.param gamp=0.01
.param phase=0

* run length, start of the saved record, largest step and tolerance
* besides the 5 ns loop the output has a small tail (86 ns, 0.09 dB), so an 80 ns run reads 21.807 dB at
* typ, 0.035 dB under the 21.843 dB fitted to a 300 ns run (200 ns read 21.834 dB)
* at reltol 5e-3 the 20 ps step binds and the gain stays within 0.01 dB of reltol 1e-3 at 12 ps at the
* four corners, with 0.5 to 0.6 of its iterations. a 30 ps step moved it by 0.04 dB
.param tstop=80n
.param tsave=50n
.param tmax=20p
.param reltol=5e-3
.csparam tstop={tstop}
.csparam tsave={tsave}
.csparam tmax={tmax}
.csparam reltol={reltol}

vdd vdd 0 {vdd}

.include include/lo_run.sp

* rf source, 200 ohm differential, gamp is the differential emf amplitude
* phase 0 is a cosine, 90 deg ahead of the lo's fundamental, because the lo buffers and the virtual
* grounds put the conversion phase near 100 deg and v0 - v180 must stay clear of zero at every corner
vrfp rfsp 0 sin(0 {gamp/2} {flo} 0 0 {phase+90})
vrfn rfsn 0 sin(0 {-gamp/2} {flo} 0 0 {phase+90})
rrfp rfsp rfp 100
rrfn rfsn rfn 100

* calibration mode, code 0, latch idle
vcal cal 0 {vdd}
vdone done 0 0
.include include/code0.sp

xdut rfp rfn lop lon outp outn cal done sign m5 m4 m3 m2 m1 m0 strobe cmp vdd 0 channel

.include include/load.sp

.control
set num_threads=1
save v(outp) v(outn)

foreach angle 0 90 180 270
  alterparam phase=$angle
  reset
  option reltol=$&reltol
  tran $&tmax $&tstop $&tsave $&tmax
  write gain_{$angle}.raw v(outp) v(outn)
end
.endc
.end
