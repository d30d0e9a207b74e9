gain: dc conversion gain of the channel in calibration mode, rf tone at the lo frequency in four phases
.include include/channel.sp

.param gamp=0.01
.param phase=0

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

* the output has a 56 ns tail besides the 5 ns loop, so each run lasts 200 ns and keeps its last 30 ns
foreach angle 0 90 180 270
  alterparam phase=$angle
  reset
  tran 12p 200n 170n 12p
  write gain_{$angle}.raw v(outp) v(outn)
end
.endc
.end
