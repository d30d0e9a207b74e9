* lo held in one phase
vlop lops 0 {vdd}
vlon lons 0 0
rlop lops lop 50
rlon lons lon 50
