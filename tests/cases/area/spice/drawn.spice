* drawn: one nmos in two fingers and a mim
.subckt drawn a b vss
xm1 a b vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xc1 a vss cap_cmim w=10u l=10u
.ends drawn
