* palmic-preamp model fit: supply, pins, bias_ref and gain_dac as the chain has them
.include ../drivers.spice

vlsel lsel 0 0
xdsel lsel sel driver
* pd and fast follow their dc levels, and in a transient stay low until a bench alters their
* waveforms for the standby run
vlfast lfast 0 dc 0 pwl(0 0 1 0)
xdfast lfast fast driver
vlpd lpd 0 dc 0 pwl(0 0 1 0)
xdpd lpd pd driver

* the block under test has a supply of its own, so that its current can be read
vsup vdd 0 {vdd}
vblock vdd_block 0 {vdd}

xbias vdd 0 pd ib bias_ref
xdac vdd 0 pd fast sel range g3 g2 g1 g0 ib t1m t1p t2 t2b t2b c2p c2n t3a t3b t3c t3d is k2 rep io gain_dac

* routing, as estimated at the top level
cw1 ib 0 20f
cw2 t1m 0 30f
cw3 t1p 0 30f
cw4 t2 0 30f
cw4b t2b 0 20f
cw5a t3a 0 10f
cw5b t3b 0 10f
cw5c t3c 0 30f
cw5d t3d 0 30f
