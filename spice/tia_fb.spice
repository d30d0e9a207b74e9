.subckt tia_fb vgp vgn outp outn cal done vdd vss

* feedback resistors
xrfp vgp outp vss rppd w=1u l=10.24u $ 2.7 kohm, sets the transimpedance
xrfn vgn outn vss rppd w=1u l=10.24u $ matches xrfp

* receive pole, switched out during calibration
xcfp outp cfp cap_cmim w=161u l=161u $ 39 pF, 1.5 MHz with r_f
xcfn outn cfn cap_cmim w=161u l=161u $ matches xcfp
xswp cfp calb vgp vss sg13_lv_nmos w=75u l=0.13u ng=15 $ 75 um, under 30 ohm with the switches' overdrive
xswn cfn calb vgn vss sg13_lv_nmos w=75u l=0.13u ng=15 $ matches xswp

* open plates track the output through 2.3 kohm during calibration
* the midpoint has its own divider, because a tie to vicm lets the output common mode drag the cmfb reference
xtp cfp cal tkp vss sg13_lv_nmos w=20u l=0.13u ng=4 $ 50 ohm at 0.25 V source, 35 to 87 ohm over corners
xtn cfn cal tkn vss sg13_lv_nmos w=20u l=0.13u ng=4 $ matches xtp
xrtp tkp tkm vss rppd w=1u l=8.4u $ 2.3 kohm, 90 ns with c_f, half the trial tail of 1.15 kohm; the catch-up slot takes the lag
xrtn tkn tkm vss rppd w=1u l=8.4u $ matches xrtp
xrtu vdd tkm vss rppd w=0.5u l=27.5u $ 14.3 kohm, with xrtd 0.21 vdd from 3 kohm
xrtd tkm vss vss rppd w=0.5u l=7.3u $ 3.8 kohm, 0.3 us with c_f and xctm at start-up
xctm tkm vss cap_cmim w=116u l=116u $ 20 pF, keeps c_f on the output common mode in calibration, pm_cm above 45 deg

* catch-up bypass, on from done until cal falls
* with xtp the path is 160 ohm, 135 at fast_cold and 225 at slow_cold. It loads each output at the loop's
* crossing, so its low end sets the catch-up margin, and its high end leaves a tenth of C_F's lag at
* reconnection at slow_cold. The resistor keeps the spread down
xbp tkp done tbp vss sg13_lv_nmos w=40u l=0.13u ng=8 $ 25 ohm, 17 to 44 over corners
xrbp tbp tkm vss rppd w=2u l=0.4u $ 87 ohm, 83 to 94 over corners; shorter cuts the catch-up margin at fast_cold
xbn tkn done tbn vss sg13_lv_nmos w=40u l=0.13u ng=8 $ matches xbp
xrbn tbn tkm vss rppd w=2u l=0.4u $ matches xrbp

* calibration bandwidth
xcf2p outp vgp cap_cmim w=25.8u l=25.8u $ 1 pF, r_f c_f2 of 2.7 ns
xcf2n outn vgn cap_cmim w=25.8u l=25.8u $ matches xcf2p
xcin vgp vgn cap_cmim w=25.8u l=25.8u $ 1 pF differential input shunt

* mode inverter
xmi calb cal vss vss sg13_lv_nmos w=1u l=0.13u $ minimum
xmp calb cal vdd vdd sg13_lv_pmos w=2u l=0.13u $ minimum, balanced
.ends tia_fb
