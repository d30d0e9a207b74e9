hd3: third harmonic of a 1 mhz tone through the switches held on in one phase, receive mode
.include include/channel.sp

.param hamp=0.02

vdd vdd 0 {vdd}

.include include/lo_held.sp

* rf port terminated
rrfp rfp 0 100
rrfn rfn 0 100

* tone at the quad's rf side, 200 ohm differential, hamp is the differential emf amplitude
* the 1 uf blocks stand for rf_cap, which would block 1 mhz, and keep the virtual grounds' dc off the source
vhp hsp 0 dc 0 ac 0.5 sin(0 {hamp/2} 1meg)
vhn hsn 0 dc 0 ac 0.5 180 sin(0 {-hamp/2} 1meg)
rhp hsp hrp 100
rhn hsn hrn 100
chp hrp xdut.xopen.rfqp 1u
chn hrn xdut.xopen.rfqn 1u

* receive mode, code 0, latch idle
vcal cal 0 0
vdone done 0 {vdd}
.include include/code0.sp

xdut rfp rfn lop lon outp outn cal done sign m5 m4 m3 m2 m1 m0 strobe cmp vdd 0 channel

.include include/load.sp

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn)

* amplitude for a 600 mvpp fundamental, 2% over to cover compression
ac lin 1 1meg 1meg
let drive = 1.02 * 0.3 / mag(v(outp) - v(outn))
alterparam hamp = $&drive
reset

* 3 us to settle, then two periods
tran 1n 5u 2.9u 2n
write hd3.raw v(outp) v(outn)
.endc
.end
