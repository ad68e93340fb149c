* palmic-preamp current: pins and sources, standby then awake at code 31
.param high={vdd}

vlsel lsel 0 0
xdsel lsel sel driver
vlpd lpd 0 pwl(0 {high} 100u {high} 100.01u 0)
xdpd lpd pd driver
vlfast lfast 0 pwl(0 {high} 300u {high} 300.01u 0)
xdfast lfast fast driver

vemf emf 0 0
xmic emf in_mic 0 electret
xpzo emf in_pzo 0 piezo
