palmic-preamp reference current and DAC tails, one mismatch sample per run
* Run by make ib-spread, once for each of 30 fixed seeds with the kit's mismatch switched on.
.include header.spice
.include cells.spice
.include drivers.spice

vsup vdd 0 {vdd}
vlsel lsel 0 0
xdsel lsel sel driver
vlpd lpd 0 0
xdpd lpd pd driver
vlfast lfast 0 0
xdfast lfast fast driver

* reference into the DAC, whose input diode closes the core
xbias vdd 0 pd ib_ref bias_ref
vib ib_ref ib 0
xdac vdd 0 pd fast sel range g3 g2 g1 g0 ib t1m t1p t2 t2b t2b c2p c2n t3a t3b t3c t3d is k2 rep io gain_dac
vio io 0 0.5

* tails held at their typical levels at code 31
vt1m t1m 0 0.95
vt1p t1p 0 0.95
vt2 t2 0 1.25
vt2b t2b 0 1.25
vt3a t3a 0 1.3
vt3b t3b 0 1.3
vt3 t3c 0 1.3
vt3d t3d 0 1.3
vc2p c2p 0 0.4
vc2n c2n 0 0.4
vk2 k2 0 0.6
vrep rep 0 0.56
vis vdd is 0.6

.control
set num_threads=1
op
let ib_ua = i(vib) * 1e6
let t1m_per_ib = i(vt1m) / i(vib)
let t2_per_ib = i(vt2) / i(vib)
let t3_per_ib = i(vt3) / i(vib)
echo "ib_ua = $&ib_ua"
echo "t1m_per_ib = $&t1m_per_ib"
echo "t2_per_ib = $&t2_per_ib"
echo "t3_per_ib = $&t3_per_ib"
.endc
.end
