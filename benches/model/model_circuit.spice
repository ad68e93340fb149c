* palmic-preamp model run: supply, load, pins and sources around the model's instance
vsup vdd 0 {vdd}
xload out 0 load
vlsel lsel 0 0
xdsel lsel sel driver
vlpd lpd 0 0
xdpd lpd pd driver
vlfast lfast 0 0
xdfast lfast fast driver

vemf emf 0 dc 0 ac 1 sin(0 {tone_rms*sqrt(2)} 1k 0 0 0)
xmic emf in_mic 0 electret
vemf_pzo emf_pzo 0 0
xpzo emf_pzo in_pzo 0 piezo
