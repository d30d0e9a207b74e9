* est: sizes as expressions, a bent resistor and a mim over the largest device
.subckt est a b vdd vss wn=2u
.param ln={2*0.25u}
xm1 a b vdd vdd sg13_lv_pmos w={wn*2} l=ln m=2 $ 4 um by 0.5 um, twice
xr1 a b vss rppd w=1u l=10u b=1
xc1 a vss cap_cmim w=100u l=100u ; two devices of 5000 um2
xc2 b vss cap_cmim
+ w=20u l=20u
.ends est
