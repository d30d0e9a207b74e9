step_op: msb step of the trim dac and the errors of its current copies, operating point with the lo held
.include include/channel.sp

.param m5v=0 signv=0

vdd vdd 0 {vdd}

.include include/lo_held.sp

* rf port terminated, source across the quad as in the modes bench
rrfp rfp 0 100
rrfn rfn 0 100
rsrc xdut.xopen.rfqp xdut.xopen.rfqn 200

* calibration mode, half unit off, code 0 then +32 and -32
vcal cal 0 {vdd}
vdone done 0 0
vsign sign 0 {signv*vdd}
vm5 m5 0 {m5v*vdd}
vm4 m4 0 0
vm3 m3 0 0
vm2 m2 0 0
vm1 m1 0 0
vm0 m0 0 0
vstb strobe 0 0

xdut rfp rfn lop lon outp outn cal done sign m5 m4 m3 m2 m1 m0 strobe cmp vdd 0 channel

.include include/load.sp

.control
set num_threads=1
op
let zero = v(outp) - v(outn)
let servo = 100 * (v(xdut.xopen.xbias.vs) / v(xdut.xopen.xbias.vr) - 1)
let copy = @n.xdut.xopen.xbias.xmdn.nsg13_lv_pmos[ids] / @n.xdut.xopen.xbias.xmpr.nsg13_lv_pmos[ids]
let fold = @n.xdut.xopen.xbias.xmns.nsg13_lv_nmos[ids] / @n.xdut.xopen.xbias.xmnd.nsg13_lv_nmos[ids]
let sink = 18 / 32 * @n.xdut.xopen.xdac.xn5.nsg13_lv_nmos[ids] / @n.xdut.xopen.xdac.xrefn.nsg13_lv_nmos[ids]
let source = 18 / 32 * @n.xdut.xopen.xdac.xp5.nsg13_lv_pmos[ids] / @n.xdut.xopen.xdac.xrefp.nsg13_lv_pmos[ids]
alterparam m5v=1
reset
op
let positive = 1e3 * abs(v(outp) - v(outn) - op1.zero)
alterparam signv=1
reset
op
let negative = 1e3 * abs(v(outp) - v(outn) - op1.zero)
let share = 100 * op2.positive / (320 * v(vdd) / 1.2)
echo "msb_step_op_pos_mv = $&op2.positive"
echo "msb_step_op_neg_mv = $&negative"
echo "msb_step_supply_pct = $&share"
echo "servo_error_pct = $&op1.servo"
echo "copy_ratio = $&op1.copy"
echo "fold_ratio = $&op1.fold"
echo "sink_cell_ratio = $&op1.sink"
echo "source_cell_ratio = $&op1.source"
.endc
.end
