noise: differential output noise in receive with the switches held on and the 200 ohm source at the quad's rf side
.include include/channel.sp

vdd vdd 0 {vdd}

.include include/lo_held.sp

* rf port terminated
rrfp rfp 0 100
rrfn rfn 0 100

* the 200 ohm source as the switches see it at baseband with the lo running; rf_cap would hide it
* below 1 mhz, so it is tied to the quad's rf side through 1 uf blocks that keep the dc off it
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac 0.5 180
rsbp rfsp sbp 100
rsbn rfsn sbn 100
csbp sbp xdut.xopen.rfqp 1u
csbn sbn xdut.xopen.rfqn 1u

* receive mode, code 0, latch idle
vcal cal 0 0
vdone done 0 {vdd}
.include include/code0.sp

xdut rfp rfn lop lon outp outn cal done sign m5 m4 m3 m2 m1 m0 strobe cmp vdd 0 channel

.include include/load.sp

* ngspice runs .noise only with the sparse solver, not with klu
.option sparse
.control
set num_threads=1
noise v(outp,outn) vrfp dec 20 1k 10meg
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
