model quad: conductance of one switch against its gate voltage, sources at the virtual-ground level

* vg is the channel's virtual-ground level from the model bench's dac run

vdd vdd 0 {vdd}
vlop lop 0 {vdd}
vlon lon 0 0
vip inp 0 {vg}
vin inn 0 {vg}
vrp rfqp 0 {vg + 0.005}
vrn rfqn 0 {vg - 0.005}

xdut rfqp rfqn lop lon inp inn 0 mixer_quad

.control
set num_threads=1
op
let ron = 0.005 / abs(i(vrp))
echo "ron_ohm = $&ron"

* the lo buffers swing a little past the rails, so the sweep runs to 1.5 V
dc vlop 0 1.5 5m
let g = abs(i(vrp)) / 0.005
wrdata quad_g.txt g
.endc
.end
