second-order loop stepped by a current, for the overshoot measurement
.param zeta=0.4 gm=1m c1=1p
.param wn={2*zeta*gm/c1}
.param c2={1/(1k*2*zeta*wn)}

* integrating node, fed back through a buffered pole
istep 0 x pwl(0 0 5n 0 5.01n 1u)
c1 x 0 {c1}
g1 x 0 cm 0 {gm}
e1 a 0 x 0 1
r1 a cm 1k
c2 cm 0 {c2}

.control
set num_threads=1
option reltol=1e-6
tran 5p 80n 0 5p
write cm_step.raw v(cm)
.endc
.end
