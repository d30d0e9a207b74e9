model mismatch: channel instances at code 0 with the kit's mismatch sections, dc with the lo held and the rf port open
.include ../include/lo_held.sp

vdd vdd 0 {vdd}

* klu, because sparse 1.3 took 1.7 times as long on thirty channels. The 1 Gohm shunts give the
* nodes that float in one mode a dc path and move the offsets by about 1 uV. The sweep still falls
* back to gmin stepping at a singular matrix on the psp models' internal nodes. Larger gmin steps
* (gminfactor=100) saved time at typ and slow_cold and cost more at slow_hot and fast_cold.
.option klu rshunt=1e9
.csparam high={vdd}

vcal cal 0 {vdd}
vdone done 0 {vdd}
.include ../include/code0.sp

* one channel a draw, with its own terminations and load
.include instances.sp

.control
set num_threads=1

* code 0 with the half unit on, calibration then receive; the sweep starts the second from the first
dc vcal $&high 0 -$&high
write mismatch.raw
.endc
.end
