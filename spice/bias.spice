.subckt bias vicm ib_ota ib_cmfb ils idn idp vcn sg_o sg_i vdd vss

* constant-gm core
xm1 nb nb vss vss sg13_lv_nmos w=10u l=2u ng=2 $ 10 uA near gm/id 14
xm2 pb nb ns vss sg13_lv_nmos w=40u l=2u ng=8 $ four times xm1
xrs ns vss vss rppd w=1u l=26.9u $ 7 kohm sets 10 uA from the 4:1 density step
xm3 nb pb vdd vdd sg13_lv_pmos w=7.7u l=1u ng=2 $ 10 uA at gm/id 10
xm4 pb pb vdd vdd sg13_lv_pmos w=7.7u l=1u ng=2 $ matches xm3
xcb pb vdd cap_cmim w=20u l=20u $ 0.6 pF, steadies the loop

* start-up
xsu1 s vss vdd vdd sg13_lv_pmos w=0.5u l=20u $ weak pull-up, 0.8 uA at typ and 1.2 uA at fast_cold
xsu2 s nb vss vss sg13_lv_nmos w=2u l=1u $ overrides xsu1 once the core runs
xsu3 pb s vss vss sg13_lv_nmos w=1u l=1u $ kicks the core from zero current

* amplifier bias outputs
xmo1 ib_ota nb vss vss sg13_lv_nmos w=20u l=2u ng=4 $ twice xm1, 26.5 uA into the ota reference at typ and 15.6 uA at slow_cold
xmo2 ib_cmfb nb vss vss sg13_lv_nmos w=10u l=2u ng=2 $ sinks 10 uA

* supply dividers
xrd1 vdd vr vss rppd w=0.5u l=34u $ 17.7 kohm, 48 uA through the string
xrd2 vr vicm vss rppd w=0.5u l=3.98u $ 2.06 kohm, vr at 0.2925 vdd
xrd3 vicm vss vss rppd w=0.5u l=10.1u $ 5.25 kohm, vicm at 0.21 vdd
xcd vicm vss cap_cmim w=82u l=82u $ 10 pF, stiff against the c_f tracking midpoint

* v-to-i servo amplifier
xma tt pb vdd vdd sg13_lv_pmos w=7.7u l=1u ng=2 $ 10 uA tail
xmia da vr tt vdd sg13_lv_pmos w=10u l=1u ng=2 $ 5 uA at gm/id 16
xmib sg_o vs tt vdd sg13_lv_pmos w=10u l=1u ng=2 $ matches xmia
xmla da da vss vss sg13_lv_nmos w=5u l=2u $ mirror load
xmlb sg_o da vss vss sg13_lv_nmos w=5u l=2u $ matches xmla
xcc sg_o vss cap_cmim w=36u l=36u $ 2 pF, dominant pole of the servo

* servo pass device and resistor matched to r_f
xms pr sg_i vs vss sg13_lv_nmos w=20u l=1u ng=4 $ 32.5 uA
xrr1 vs r1 vss rppd w=1u l=10.24u $ four r_f units, 10.8 kohm
xrr2 r1 r2 vss rppd w=1u l=10.24u $ r_f unit
xrr3 r2 r3 vss rppd w=1u l=10.24u $ r_f unit
xrr4 r3 vss vss rppd w=1u l=10.24u $ r_f unit

* ratio-metric outputs
xmpr pr pr vdd vdd sg13_lv_pmos w=50u l=2u ng=8 $ 32.5 uA at gm/id 10, l = 2 um halves the copies' drain-voltage error
xmls ils pr vdd vdd sg13_lv_pmos w=50u l=2u ng=8 $ 32.5 uA to the level shift
xmdn idn pr vdd vdd sg13_lv_pmos w=25.9u l=2u ng=4 $ 16.8 uA to the dac sinks, 3.5 percent over half to centre the msb step
xmdp dq pr vdd vdd sg13_lv_pmos w=25.9u l=2u ng=4 $ matches xmdn, folded for the dac sources

* Fold mirror with its drains held level by cascodes. Without them the output drain sits at the dac's
* pmos reference, up to 0.5 V above the diode, and the fold gave 7 to 23 percent too much current.
xrq dq dg vss rppd w=1u l=34.1u $ 9 kohm, cascode gates 0.15 V above the mirror gates
xmnc dg dq dx vss sg13_lv_nmos w=15u l=1u ng=2 $ gm/id 17, mirror drains near 0.15 V
xmnd dx dg vss vss sg13_lv_nmos w=15u l=2u ng=2 $ 16.8 uA near gm/id 14
xmns ix dg vss vss sg13_lv_nmos w=15u l=2u ng=2 $ matches xmnd
xmnsc idp dq ix vss sg13_lv_nmos w=15u l=1u ng=2 $ matches xmnc, pulls 16.8 uA from the dac sources

* Gate of the dac's nmos reference cascode, so that the reference drain sits near the array drains at
* the virtual ground. The cell current moves about 0.5 percent for every 10 mV of drain voltage.
xmcv vcn pr vdd vdd sg13_lv_pmos w=12.5u l=2u ng=2 $ 8 uA, a quarter of xmpr
xmcd vcn vcn cs vss sg13_lv_nmos w=5u l=0.5u ng=2 $ half of the dac reference cascode at half its current
xrc cs vss vss rppd w=0.5u l=59.6u $ 31 kohm, cs at 0.2 vdd because the servo current scales as vdd over rppd
.ends bias
