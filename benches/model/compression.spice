* palmic-preamp model fit: 35 mV rms at 1 kHz from the electret at code 0, every stage's output
.include ../harness.spice
.include inputs.spice
.param code=0
.options reltol=1e-4 vntol=1e-7 abstol=1e-13

vemf emf 0 dc 0 sin(0 {35m*sqrt(2)} 1k 0 0 0)
xmic emf in_mic 0 electret
vemf_pzo emf_pzo 0 0
xpzo emf_pzo in_pzo 0 piezo

.control
set num_threads=1
save v(in_mic) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(out)
tran 1u 5m 0 1u
linearize v(in_mic) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(out)
let stage1 = v(xdut.o1p) - v(xdut.o1n)
let stage2 = v(xdut.o2p) - v(xdut.o2n)
wrdata compression.txt v(in_mic) stage1 stage2 v(out)
.endc
