model fb: r_f, c_f2 and the c_f tracking path of tia_fb alone, calibration mode

vdd vdd 0 {vdd}
vcal cal 0 {vdd}
vdone done 0 0

* virtual grounds and outputs at the channel's levels (vg, vcm) from the model bench's dac run,
* outputs driven differentially
vgp vgp 0 {vg}
vgn vgn 0 {vg}
vop outp 0 dc {vcm} ac 0.5
von outn 0 dc {vcm} ac 0.5 180

xdut vgp vgn outp outn cal done vdd 0 tia_fb

.control
set num_threads=1
op
let rf = (v(outp) - v(vgp)) / i(vgp)
echo "rf_ohm = $&rf"

ac dec 1 1meg 100meg
let w = 2 * pi * frequency
let yf = i(vgp) / (v(outp) - v(vgp))
let zt = v(outp) / (-i(vop) - i(vgp))
let cf2 = imag(yf[2]) / w[2]
let rt = real(zt[0])
let cf = -1 / (w[0] * imag(zt[0]))
let a = real(cf2)
let b = real(rt)
let c = real(cf)
echo "cf2_f = $&a"
echo "rt_ohm = $&b"
echo "cf_f = $&c"
.endc
.end
