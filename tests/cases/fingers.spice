* two devices in fingers, a dummy and a wiring capacitor
.subckt pair a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X2 b g vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=4u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=5u as=21.3p ps=0.2m w=4u l=0.13u pre_layout=0
X4 a b cap_cmim w=10u l=10u
Cw0 a g 1.5e-15
.ends pair
