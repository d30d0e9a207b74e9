* code 0, latch idle
vsign sign 0 0
vm5 m5 0 0
vm4 m4 0 0
vm3 m3 0 0
vm2 m2 0 0
vm1 m1 0 0
vm0 m0 0 0
vstb strobe 0 0
