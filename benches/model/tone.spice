* palmic-preamp model check: a 1 kHz tone of tone_rms from the electret at one code, the transistor chain
.include ../harness.spice
.include inputs.spice
.options reltol=1e-4 vntol=1e-7 abstol=1e-13

vemf emf 0 dc 0 sin(0 {tone_rms*sqrt(2)} 1k 0 0 0)
xmic emf in_mic 0 electret
vemf_pzo emf_pzo 0 0
xpzo emf_pzo in_pzo 0 piezo

.control
set num_threads=1
save v(out)
tran 1u 7m 0 1u
linearize v(out)
wrdata tone.txt v(out)
.endc
