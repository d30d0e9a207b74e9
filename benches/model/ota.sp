model ota: tia differential loop broken as in the loop bench, both modes, rf port open at dc or the source across the quad
.include ../include/lo_held.sp

.param calv=0 rsv=1e12

vdd vdd 0 {vdd}

rrfp rfp 0 100
rrfn rfn 0 100

* with rsv at 200 ohm the virtual grounds see the source resistance that the running lo gives them
rsrc xdut.rfqp xdut.rfqn {rsv}

vcal cal 0 {calv*vdd}
vdone done 0 {(1-calv)*vdd}
.include ../include/code0.sp

xdut rfp rfn lop lon outp outn cal done sign m5 m4 m3 m2 m1 m0 strobe cmp otap otan cmc cmc srv srv vdd 0 channel_open

vpdp outp otap dc 0 ac 0
vpdn outn otan dc 0 ac 0
ipdp 0 otap dc 0 ac 0
ipdn 0 otan dc 0 ac 0

.include ../include/load.sp

.control
set num_threads=1
* receive and calibration with the rf port open, then calibration with the source resistance
foreach case 0 1 2
  if $case = 1
    alterparam calv=1
  end
  if $case = 2
    alterparam rsv=200
  end
  reset
  alter vpdp acmag=1
  alter vpdn acmag=1
  alter vpdn acphase=180
  ac dec 20 1k 10g
  let fwd = v(outp)
  let ret = v(otap)
  let ip = i(vpdp)
  write ota_{$case}_v.raw fwd ret ip
  alter vpdp acmag=0
  alter vpdn acmag=0
  alter ipdp acmag=1
  alter ipdn acmag=1
  alter ipdn acphase=180
  ac dec 20 1k 10g
  let fwd = v(outp)
  let ret = v(otap)
  let ip = i(vpdp)
  write ota_{$case}_i.raw fwd ret ip
  alter ipdp acmag=0
  alter ipdn acmag=0
end
.endc
.end
