cmfb_sense: common-mode sense path into the ota's output-stage gates, ac from the virtual grounds
* the load is the ota's pair of output-stage pmos, drains held at the output common mode

vdd vdd 0 {vdd}
iib ib 0 10u
vref vref 0 {0.21*vdd}
vcm vgp 0 dc {0.21*vdd} ac 1
ecm vgn 0 vgp 0 1

xdut vgp vgn vref cmc ib vdd 0 cmfb

xlp dp cmc vdd vdd sg13_lv_pmos w=230u l=0.5u ng=10
xln dn cmc vdd vdd sg13_lv_pmos w=230u l=0.5u ng=10
vdp dp 0 {0.5*vdd}
vdn dn 0 {0.5*vdd}

.control
set num_threads=1
op
let idc = 1e6 * (i(vdp) + i(vdn))
echo "load_ua = $&idc"
ac dec 40 1e5 1e10
let g = abs(i(vdp) + i(vdn))
let g0 = g[0]
let gm = 1e3 * g0
echo "gm_cm_ms = $&gm"
let half = g0 / sqrt(2)
meas ac f3_hz when g=half fall=1
let bw = f3_hz / 1e6
echo "bandwidth_mhz = $&bw"
.endc
.end
