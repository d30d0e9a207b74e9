loop: tia, cmfb and servo loops by tian's method, the ota's local common-mode loop by a step, switches on, rf_cap and source in place
.include include/channel.sp

* mode 0 receive, 1 calibration, 2 the catch-up slot (cal and done both high)
.param mode=0

vdd vdd 0 {vdd}

.include include/lo_held.sp

* rf source terminated
rrfp rfp 0 100
rrfn rfn 0 100

* mode and code
vcal cal 0 {mode > 0 ? vdd : 0}
vdone done 0 {mode == 1 ? 0 : vdd}
.include include/code0.sp

xdut rfp rfn lop lon outp outn cal done sign m5 m4 m3 m2 m1 m0 strobe cmp otap otan cmco cmci srvo srvi vdd 0 channel_open

* probes: series source from the return (driving) side to the forward side, current into the return side
vpdp outp otap dc 0 ac 0
vpdn outn otan dc 0 ac 0
ipdp 0 otap dc 0 ac 0
ipdn 0 otan dc 0 ac 0
vpcm cmci cmco dc 0 ac 0
ipcm 0 cmco dc 0 ac 0
vpsr srvi srvo dc 0 ac 0
ipsr 0 srvo dc 0 ac 0

.include include/load.sp

* the ota's local common-mode loop sets the fold sinks from the second-stage gates. With it broken the
* rest of the ota is unstable, so a common-mode current step into the first-stage outputs, the loop's
* dominant node, stands for a margin. It is read at the sink gate vnd, which follows T / (1 + T)
.param icm=0
.param cmmax=20p
.csparam cmmax={cmmax}
iotap 0 xdut.xtia.xota.xp pwl(0 0 5n 0 5.05n {icm})
iotan 0 xdut.xtia.xota.xn pwl(0 0 5n 0 5.05n {icm})

.control
set num_threads=1
foreach mode 0 1 2
  alterparam mode=$mode
  reset

  * differential loop, balanced injection so that only the differential half circuit is driven
  alter vpdp acmag=1
  alter vpdn acmag=1
  alter vpdn acphase=180
  ac dec 40 1k 10g
  let fwd = v(outp)
  let ret = v(otap)
  let ip = i(vpdp)
  write dm_{$mode}_v.raw fwd ret ip
  alter vpdp acmag=0
  alter vpdn acmag=0
  alter ipdp acmag=1
  alter ipdn acmag=1
  alter ipdn acphase=180
  ac dec 40 1k 10g
  let fwd = v(outp)
  let ret = v(otap)
  let ip = i(vpdp)
  write dm_{$mode}_i.raw fwd ret ip
  alter ipdp acmag=0
  alter ipdn acmag=0

  * common-mode loop
  alter vpcm acmag=1
  ac dec 40 1k 10g
  let fwd = v(cmci)
  let ret = v(cmco)
  let ip = i(vpcm)
  write cm_{$mode}_v.raw fwd ret ip
  alter vpcm acmag=0
  alter ipcm acmag=1
  ac dec 40 1k 10g
  let fwd = v(cmci)
  let ret = v(cmco)
  let ip = i(vpcm)
  write cm_{$mode}_i.raw fwd ret ip
  alter ipcm acmag=0
end

* servo loop, the same in every mode
alter vpsr acmag=1
ac dec 40 100 10g
let fwd = v(srvi)
let ret = v(srvo)
let ip = i(vpsr)
write ref_v.raw fwd ret ip
alter vpsr acmag=0
alter ipsr acmag=1
ac dec 40 100 10g
let fwd = v(srvi)
let ret = v(srvo)
let ip = i(vpsr)
write ref_i.raw fwd ret ip

* common-mode step, receive and calibration
foreach mode 0 1
  alterparam mode=$mode
  alterparam icm=1u
  reset
  option reltol=1e-4
  save xdut.xtia.xota.vnd
  tran $&cmmax 60n 0 $&cmmax
  let vnd = v(xdut.xtia.xota.vnd)
  write ota_cm_{$mode}.raw vnd
end
.endc
.end
