model rfcap: rf_cap and the quad's rf-node capacitance at the lo frequency, one switch pair on

* vg is the channel's virtual-ground level from the model bench's dac run

vdd vdd 0 {vdd}
vlop lop 0 {vdd}
vlon lon 0 0
vip inp 0 {vg}
vin inn 0 {vg}

* 200 ohm differential source
vsp rfsp 0 dc 0 ac 0.5
vsn rfsn 0 dc 0 ac 0.5 180
rsp rfsp rfp 100
rsn rfsn rfn 100

xcap rfp rfn rfqp rfqn rf_cap
xquad rfqp rfqn lop lon inp inn 0 mixer_quad

.control
set num_threads=1
ac lin 1 2.44g 2.44g
let w = 2 * pi * frequency
let icap = -i(vsp)
let ycap = icap / (v(rfp) - v(rfqp))
let ynode = icap / v(rfqp)
let crf = imag(ycap) / w
let rrf = real(1 / ycap)
let cnode = imag(ynode) / w
let gnode = real(ynode)
let a = real(crf)
let b = real(rrf)
let c = real(cnode)
let d = real(gnode)
echo "crf_f = $&a"
echo "rrf_ohm = $&b"
echo "cnode_f = $&c"
echo "gnode_s = $&d"
.endc
.end
