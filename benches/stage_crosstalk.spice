palmic-preamp stage crosstalk: extracted input stage at code 31, each input driven while deselected
.include drivers.spice
.param vdd=1.8 code=31 sel=0 drive_pzo=0

* schematics of the blocks around the stage, as in the chain
.subckt bias_ref vdd vss pd ib
.include ../build/bias_ref.spice
.ends
.subckt gain_dac vdd vss pd fast sel range g3 g2 g1 g0 ib t1m t1p t2 t2bp t2bn c2p c2n t3a t3b t3c t3d is k2 b3 io
.include ../build/gain_dac.spice
.ends
.subckt gm_stage2 vdd vss o1p o1n t2 t2bp t2bn c2p c2n k2 o2p o2n
.include ../build/gm_stage2.spice
.ends

vsup vdd 0 {vdd}
vlsel lsel 0 {vdd*sel}
xdsel lsel sel driver
vlpd lpd 0 0
xdpd lpd pd driver
vlfast lfast 0 0
xdfast lfast fast driver

xbias vdd 0 pd ib bias_ref
xdac vdd 0 pd fast sel range g3 g2 g1 g0 ib t1m t1p t2 t2bp t2bn c2p c2n t3a t3b t3c t3d is k2 b3 0 gain_dac
xin vdd 0 in_mic in_pzo t1m t1p fast sel o1p o1n input_stage
xs2 vdd 0 o1p o1n t2 t2bp t2bn c2p c2n k2 o2p o2n gm_stage2

* routing between the blocks, the top level's estimate
cw1 ib 0 20f
cw2 t1m 0 30f
cw3 t1p 0 30f
cw4 t2 0 30f
cw4b t2bp 0 10f
cw4c t2bn 0 10f
cw6 o1p 0 40f
cw7 o1n 0 40f
cw8 o2p 0 60f
cw9 o2n 0 60f

vemf_mic emf_mic 0 dc 0 ac {1-drive_pzo}
vemf_pzo emf_pzo 0 dc 0 ac {drive_pzo}
xmic emf_mic in_mic 0 electret
xpzo emf_pzo in_pzo 0 piezo

.control
set num_threads=1
save v(o1p) v(o1n) v(in_mic) v(in_pzo)
* electret selected: its own path, then the piezo driven
ac lin 1 1k 1k
let mic_selected = db((v(o1p) - v(o1n)) / v(in_mic))
alterparam drive_pzo = 1
reset
ac lin 1 1k 1k
let pzo_leak = db((v(o1p) - v(o1n)) / v(in_pzo))
* piezo selected
alterparam sel = 1
reset
ac lin 1 1k 1k
let pzo_selected = db((v(o1p) - v(o1n)) / v(in_pzo))
alterparam drive_pzo = 0
reset
ac lin 1 1k 1k
let mic_leak = db((v(o1p) - v(o1n)) / v(in_mic))
let from_pzo_db = real(ac2.pzo_leak - ac1.mic_selected)
let from_mic_db = real(ac4.mic_leak - ac3.pzo_selected)
let worst_db = max(from_pzo_db, from_mic_db)
let mic_gain_db = real(ac1.mic_selected)
let pzo_gain_db = real(ac3.pzo_selected)
print mic_gain_db pzo_gain_db from_pzo_db from_mic_db worst_db
.endc
.end
