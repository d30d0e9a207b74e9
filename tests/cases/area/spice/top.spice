.subckt top a b vdd vss
xd a b vss drawn
xg a b vdd vss group m=2
xbuf a b vdd vss sg13g2_buf_1
cw a vss 10f
.ends top

.subckt group a b vdd vss
xe a b vdd vss est
xbuf b a vdd vss sg13g2_buf_1
.ends group
