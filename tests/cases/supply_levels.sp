* two levels, a block used twice and one without a supply
.subckt load in out vdd vss
r1 vdd out 2k
r2 out vss 2k
r3 in out 1meg
.ends load
.subckt pad a b
r1 a b 1k
.ends pad
.subckt inner a b vdd vss
xfirst a b vdd vss load ; first load
xpad a b pad
cw a vss 10f
.ends inner
.subckt outer a b vdd vss
xin a b vdd vss inner
xsecond b a
+ vdd vss load
.ends outer
vdd vdd 0 1.2
xdut a b vdd 0 outer
.control
save v(a) i(vdd)
tran 1n 20n
write case.raw v(a) i(vdd)
.endc
.end
