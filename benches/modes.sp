modes: output offset shift between calibration and receive at a fixed code, dc with the lo held
.include include/channel.sp

.param calv=1

vdd vdd 0 {vdd}

.include include/lo_held.sp

* rf port terminated
rrfp rfp 0 100
rrfn rfn 0 100

* with the lo running the virtual grounds see the 200 ohm source through the switches, which sets
* the noise gain that multiplies the ota's offset. with the lo held, rf_cap would leave them open
* at dc, so the source is tied across the quad's rf side, differential only, to keep the common mode
rsrc xdut.xopen.rfqp xdut.xopen.rfqn 200

* code 0 after the search, half unit on, calibration or receive
vcal cal 0 {calv*vdd}
vdone done 0 {vdd}
.include include/code0.sp

xdut rfp rfn lop lon outp outn cal done sign m5 m4 m3 m2 m1 m0 strobe cmp vdd 0 channel

.include include/load.sp

.control
set num_threads=1
op
let calibration = v(outp) - v(outn)
alterparam calv=0
reset
op
let receive = v(outp) - v(outn)
let shift = 1e3 * (receive - op1.calibration)
let magnitude = abs(shift)
let offset = 1e3 * op1.calibration
let sense = 1 - 2 * (shift lt 0)
echo "mode_shift_mv = $&magnitude"
echo "mode_shift_sign = $&sense"
echo "offset_cal_mv = $&offset"
.endc
.end
