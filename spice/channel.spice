.subckt channel rfp rfn lop lon outp outn cal done sign m5 m4 m3 m2 m1 m0 strobe cmp vdd vss
xopen rfp rfn lop lon outp outn cal done sign m5 m4 m3 m2 m1 m0 strobe cmp outp outn cmc cmc srv srv vdd vss channel_open
.ends channel

* the three loops open at otap/otan, cmco/cmci and srvo/srvi for the loop bench
.subckt channel_open rfp rfn lop lon outp outn cal done sign m5 m4 m3 m2 m1 m0 strobe cmp otap otan cmco cmci srvo srvi vdd vss
xrf rfp rfn rfqp rfqn rf_cap
xlop lop lo1 vdd vss lo_buf
xlon lon lo2 vdd vss lo_buf
xmix rfqp rfqn lo1 lo2 vgp vgn vss mixer_quad
xtia vgp vgn outp outn otap otan cmco cmci cal done vicm ibo ibc ils vdd vss tia
xdac vgp vgn sign m5 m4 m3 m2 m1 m0 done idn idp vcn vdd vss idac
xcmp outp outn strobe cmp cmpb vdd vss strongarm
xbias vicm ibo ibc ils idn idp vcn srvo srvi vdd vss bias

* wire loads on nets that reach undrawn blocks
cwvgp vgp vss 50f
cwvgn vgn vss 50f
cwop outp vss 40f
cwon outn vss 40f
cwdn idn vss 20f
cwdp idp vss 20f
cwcn vcn vss 20f
cwls ils vss 20f
cwvi vicm vss 30f
.ends channel_open
