rf_pins: impedance at rfp and rfn and the load of lop and lon at 2.44 ghz, receive mode, lo running
.include ../include/channel.sp

.param zamp=0.01
.param phase=0

* run length, start of the saved record and the largest step
.param tstop=40n
.param tsave=20n
.param tmax=12p
.csparam tstop={tstop}
.csparam tsave={tsave}
.csparam tmax={tmax}

vdd vdd 0 {vdd}

.include ../include/lo_run.sp

* rf source, 200 ohm differential, zamp is the differential emf amplitude at the lo frequency
vrfp rfsp 0 sin(0 {zamp/2} {flo} 0 0 {phase})
vrfn rfsn 0 sin(0 {-zamp/2} {flo} 0 0 {phase})
rrfp rfsp rfp 100
rrfn rfsn rfn 100

* receive mode, code 0, latch idle
vcal cal 0 0
vdone done 0 {vdd}
.include ../include/code0.sp

xdut rfp rfn lop lon outp outn cal done sign m5 m4 m3 m2 m1 m0 strobe cmp vdd 0 channel

.include ../include/load.sp

* a tone at the lo frequency also meets its own image, so two phases 90 deg apart are run and
* meas.pins separates the direct impedance from the image term
.control
set num_threads=1
save v(rfsp) v(rfp) v(rfsn) v(rfn) v(lops) v(lop) v(lons) v(lon)

foreach angle 0 90
  alterparam phase=$angle
  reset
  tran $&tmax $&tstop $&tsave $&tmax
  write rf_pins_{$angle}.raw v(rfsp) v(rfp) v(rfsn) v(rfn) v(lops) v(lop) v(lons) v(lon)
end
.endc
.end
