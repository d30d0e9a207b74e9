* lo_buf
.subckt lo_buf in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=8u l=0.13u ng=4       $ the lo source charges this gate, so it can be large for 35 ps edges at mid
xp1 mid in vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8      $ twice the nmos to balance rise and fall at mid
xn2 out mid vss vss sg13_lv_nmos w=16u l=0.13u ng=8     $ 70 ps into 330 fF at 0.67 mA a phase (supply by block at typ), the supply budget stops it here
xp2 out mid vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16    $ 2.5 times the nmos for equal rise and fall at the switch gates
.ends lo_buf
