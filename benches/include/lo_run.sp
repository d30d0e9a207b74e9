* lo, 50 ohm, 30 ps edges (10 to 90 %)
* a tanh-shaped square has no breakpoints, which cuts the time points by a fifth against pulse()
.param flo=2.44g
.param tlo={1/flo}
blop lops 0 v={vdd/2}*(1+tanh(4.8*sin(2*pi*flo*time)))
blon lons 0 v={vdd/2}*(1-tanh(4.8*sin(2*pi*flo*time)))
rlop lops lop 50
rlon lons lon 50
