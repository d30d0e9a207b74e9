timing: clk_buf delays and the strongarm's clock to output, loaded as in tune_null
.include include/channel.sp
.include ../spice/clk_buf.spice
.include sg13g2_stdcell.spice

.param cm=0.6
.param with_channel=1
.param small=10u
.param large=1m

vdd vdd 0 {vdd}

* channel at dc in calibration mode at code 0, whose output common mode sets the latch inputs. the
* transient runs without it, after alterparam and reset have parsed the deck again, because it
* would cost twenty times the rest. a switch named channel, like the subcircuit, is undefined in .if
.if (with_channel == 1)
.include include/lo_held.sp
rrfp rfp 0 100
rrfn rfn 0 100
rsrc xdut.xopen.rfqp xdut.xopen.rfqn 200
vcal cal 0 {vdd}
vdone done 0 0
.include include/code0.sp
xdut rfp rfn lop lon outp outn cal done sign m5 m4 m3 m2 m1 m0 strobe cmp vdd 0 channel
.include include/load.sp
.endif

* 20 mhz clock as the calibrate bench drives it, edges at 1 ns + k 50 ns
vclk clks 0 pulse(0 {vdd} 1n 30p 30p {25n-30p} 50n)
rclk clks tclk 50
ven ten 0 {vdd}
xclk tclk ten tstrobe tclk_dly vdd 0 clk_buf
cwst tstrobe 0 20f
cwcd tclk_dly 0 10f
xbuf_clk tclk_buf tclk_dly vdd 0 sg13g2_buf_1

* latch with the logic's input buffer on its output
* the input flips sign while the strobe is low: -large, +small, -small, +large, -large. The first
* decision only moves the latch away from its operating point
vinp tinp tcm pwl(0 {-large/2} 40n {-large/2} 41n {small/2} 90n {small/2} 91n {-small/2}
+ 140n {-small/2} 141n {large/2} 190n {large/2} 191n {-large/2})
vinn tcm tinn pwl(0 {-large/2} 40n {-large/2} 41n {small/2} 90n {small/2} 91n {-small/2}
+ 140n {-small/2} 141n {large/2} 190n {large/2} 191n {-large/2})
vcm tcm 0 {cm}
xlatch tinp tinn tstrobe tcmp tcmpb vdd 0 strongarm
cwcmp tcmp 0 10f
xbuf_cmp tcmp_buf tcmp vdd 0 sg13g2_buf_1

* a 10 uv decision is lost in the default tolerances, which flipped it at a 200 ps step. at slow_cold
* reltol 1e-5 gives the latch delay 12 ps below a run at a 10 ps maximum step, with 1,652 points
* against 21,517
.option reltol=1e-5

.control
set num_threads=1
op
let common = (v(outp) + v(outn))/2
echo "latch_cm_v = $&common"
alterparam cm=$&common
alterparam with_channel=0
reset
save v(vdd) v(tclk) v(tstrobe) v(tclk_dly) v(tcmp) v(tinp) v(tinn)
tran 200p 212n 0 1n
write timing.raw v(vdd) v(tclk) v(tstrobe) v(tclk_dly) v(tcmp) v(tinp) v(tinn)
.endc
.end
