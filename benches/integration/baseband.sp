baseband: transimpedance, output impedance and static transfer in receive, switches held on
.include ../include/channel.sp

vdd vdd 0 {vdd}

.include ../include/lo_held.sp

* rf port terminated
rrfp rfp 0 100
rrfn rfn 0 100

* receive mode, code 0, latch idle
vcal cal 0 0
vdone done 0 {vdd}
.include ../include/code0.sp

xdut rfp rfn lop lon outp outn cal done sign m5 m4 m3 m2 m1 m0 strobe cmp vdd 0 channel

* differential current into the virtual grounds, as the quad delivers it, and a test current at the outputs
iin xdut.xopen.vgn xdut.xopen.vgp dc 0 ac 1
iout outn outp dc 0 ac 0

.include ../include/load.sp

.control
set num_threads=1
save v(outp) v(outn)

* static transfer over +-300 ua, beyond the rails' reach
dc iin -300u 300u 2u
write baseband_dc.raw v(outp) v(outn)

* transimpedance with the channel filter's input as the load
ac dec 40 10k 200meg
write baseband_zt.raw v(outp) v(outn)

* output impedance without the load
alter @iin[acmag]=0
alter @iout[acmag]=1
alter rlf 1e12
alter clp 1e-21
alter cln 1e-21
ac lin 1 1meg 1meg
write baseband_zout.raw v(outp) v(outn)
.endc
.end
