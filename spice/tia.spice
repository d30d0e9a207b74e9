.subckt tia vgp vgn outp outn otap otan cmco cmci cal done vicm ib_ota ib_cmfb ils vdd vss
xota vgn vgp otap otan cmci cal done ib_ota vdd vss ota
xcmfb vgp vgn vicm cmco ib_cmfb vdd vss cmfb
xfb vgp vgn outp outn cal done vdd vss tia_fb
xls vgp vgn ils vdd vss lvl_shift

* wire loads on nets that reach undrawn blocks
cwvgp vgp vss 30f
cwvgn vgn vss 30f
.ends tia
