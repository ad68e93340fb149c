palmic-preamp thd: 10 mV rms at 1 kHz from the electret at code 0 (level and code may be swept)
.include harness.spice
.param vdd=1.8 code=0 level=10m
.options reltol=1e-4 vntol=1e-7 abstol=1e-13

vlsel lsel 0 0
xdsel lsel sel driver
vlpd lpd 0 0
xdpd lpd pd driver
vlfast lfast 0 0
xdfast lfast fast driver

vemf emf 0 dc 0 sin(0 {level*sqrt(2)} 1k 0 0 0)
xmic emf in_mic 0 electret
vemf_pzo emf_pzo 0 0
xpzo emf_pzo in_pzo 0 piezo

.control
set num_threads=1
* no plain Newton attempt (it fails at every operating point here) and KLU, as in the gain bench
option noopiter klu
save v(out)
* 4 us steps, 250 a period: against 1 us steps THD moved by at most 0.0005 % (ngspice runs of the decks of revision ebd1567: thd at tt and ff,
* thd_levels at tt and ss up to 1.9 %), and the run is about 2.4 times shorter
tran 1u 7m 0 4u
linearize v(out)
wrdata thd.txt v(out)
let tone_hz = 1000
print tone_hz
.endc
.end
