ota_gain: dc gain of the ota in receive, loaded by its feedback network, level shift and latch inputs
.include ../spice/tia_fb.spice
.include ../spice/lvl_shift.spice
.include ../spice/strongarm.spice
.include ../spice/bias.spice

vdd vdd 0 {vdd}

* receive
vcal cal 0 0
vdone done 0 {vdd}

* bias with its servo closed, unused outputs parked
xbias vicm ibo ibc ils idn idp vcn srv srv vdd 0 bias
vibc vdd ibc 0
vidn idn 0 0
vidp vdd idp 0

* the ota's inputs are the tia's virtual grounds crossed (inp on vgn), as in tia.spice
* the series sources open the loop for ac only, so r_f still sets the operating point
vtp gp vgp dc 0 ac 0.5
vtn gn vgn dc 0 ac 0.5 180
xdut gn gp outp outn cmc cal done ibo vdd 0 ota
xfb vgp vgn outp outn cal done vdd 0 tia_fb
xls vgp vgn ils vdd 0 lvl_shift
xcmp outp outn 0 q qb vdd 0 strongarm

* ideal common-mode loop in place of the cmfb, sensing its own points, the virtual grounds
* a gain of 1000 that saturates smoothly at the rails, because a linear one settles with cmc far above vdd
bcm cmc 0 v={vdd/2}*(1+tanh({2000/vdd}*((v(vgp)+v(vgn))/2-v(vicm))))
.nodeset v(cmc)={0.4*vdd} v(outp)={0.4*vdd} v(outn)={0.4*vdd}

.control
set num_threads=1
op
ac lin 1 1 1
let gain = (v(outp)-v(outn))/(v(gn)-v(gp))
let gdb = db(gain)
echo "gain_db = $&gdb"
.endc
.end
