quad_ron: on-resistance of one conducting switch, lo held, sources at the tia's virtual grounds
* the tia holds inp and inn at its input common mode, 0.21 vdd, with the lo buffer driving rail to rail

vdd vdd 0 {vdd}
vlop lop 0 {vdd}
vlon lon 0 0
vip inp 0 {0.21*vdd}
vin inn 0 {0.21*vdd}
vrp rfqp 0 {0.21*vdd + 0.005}
vrn rfqn 0 {0.21*vdd - 0.005}

xdut rfqp rfqn lop lon inp inn 0 mixer_quad

.control
set num_threads=1
op
let ron = 0.005 / abs(i(vrp))
echo "ron_ohm = $&ron"
.endc
.end
