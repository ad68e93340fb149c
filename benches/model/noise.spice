* palmic-preamp model fit: input-referred noise density at code 31 from the electret, its impedance noiseless
.include ../harness.spice
.include inputs.spice
.param code=31

vemf emf 0 dc 0 ac 1
xmic emf in_mic 0 electret_quiet
vemf_pzo emf_pzo 0 0
xpzo emf_pzo in_pzo 0 piezo

.control
set num_threads=1
noise v(out) vemf dec 10 100 10k
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
