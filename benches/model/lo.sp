model lo: switch gate waveforms, lo_buf driving the quad with the rf port terminated

* vg is the channel's virtual-ground level from the model bench's dac run
.include ../include/lo_run.sp

vdd vdd 0 {vdd}
vgp vgp 0 {vg}
vgn vgn 0 {vg}
rrfp rfp 0 100
rrfn rfn 0 100

xlop lop lo1 vdd 0 lo_buf
xlon lon lo2 vdd 0 lo_buf
xrf rfp rfn rfqp rfqn rf_cap
xquad rfqp rfqn lo1 lo2 vgp vgn 0 mixer_quad

.control
set num_threads=1
save v(lo1) v(lo2)
tran 1p 4n 0 1p
wrdata lo_gates.txt v(lo1) v(lo2)
.endc
.end
