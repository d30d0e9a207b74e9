model latch_noise: input-referred noise density of the strongarm pair at the start of its integration

vdd vdd 0 {vdd}
vcm cm 0 {vcm}
vin inp cm dc 0 ac 1

* strobe high, and the latch outputs held at the supply as they are when the strobe rises, so that the
* pair's drain currents flow through the two holding sources, read noiselessly by two ccvs
vclk clk 0 {vdd}
vha vdd xcmp.outa 0
vhb vdd xcmp.outb 0
hsa sa 0 vha 1k
hsb sb 0 vhb 1k

xcmp inp cm clk q qb vdd 0 strongarm

.control
set num_threads=1
op
let id = 1e6 * abs(i(vha))
echo "pair_current_ua = $&id"
noise v(sa, sb) vin dec 10 1meg 10g
setplot noise1
let density = inoise_spectrum[30]
let nv = 1e9 * density
echo "pair_noise_nv = $&nv"
.endc
.end
