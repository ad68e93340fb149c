palmic-preamp stage crosstalk: extracted input stage at code 31, each input driven while deselected, packaged and bare die
.include drivers.spice
.include package.spice
.param vdd=1.8 code=31 sel=0 drive_pzo=0

* schematics of the blocks around the stage, as in the chain
.subckt bias_ref vdd vss pd ib
.include ../build/bias_ref.spice
.ends
.subckt gain_dac vdd vss pd fast sel range g3 g2 g1 g0 ib t1m t1p t2 t2bp t2bn c2p c2n t3a t3b t3c t3d is k2 b3 io
.include ../build/gain_dac.spice
.ends
.subckt gm_stage2 vdd vss o1p o1n t2 t2b c2p c2n k2 o2p o2n
.include ../build/gm_stage2.spice
.ends

* the die's vss sits behind the package, and the sources return to the board's ground
vsup vdd 0 {vdd}
xpkg vss in_mic in_pzo package

vlsel lsel 0 {vdd*sel}
xdsel lsel sel driver
vlpd lpd 0 0
xdpd lpd pd driver
vlfast lfast 0 0
xdfast lfast fast driver

xbias vdd vss pd ib bias_ref
* io has no stage 3 here: its current returns to the die's vss
xdac vdd vss pd fast sel range g3 g2 g1 g0 ib t1m t1p t2 t2b t2b c2p c2n t3a t3b t3c t3d is k2 rep vss gain_dac
xin vdd vss in_mic in_pzo t1m t1p fast sel o1p o1n input_stage
xs2 vdd vss o1p o1n t2 t2b c2p c2n k2 o2p o2n gm_stage2

* routing between the blocks, the top level's estimate
cw1 ib vss 20f
cw2 t1m vss 30f
cw3 t1p vss 30f
cw4 t2 vss 30f
cw4b t2b vss 20f
cw6 o1p vss 40f
cw7 o1n vss 40f
cw8 o2p vss 60f
cw9 o2n vss 60f

vemf_mic emf_mic 0 dc 0 ac {1-drive_pzo}
vemf_pzo emf_pzo 0 dc 0 ac {drive_pzo}
xmic emf_mic in_mic 0 electret
xpzo emf_pzo in_pzo 0 piezo

.control
set num_threads=1
save v(o1p) v(o1n) v(in_mic) v(in_pzo)

* packaged: electret selected, its own path and then the piezo driven
ac lin 1 1k 1k
let mic_selected = db((v(o1p) - v(o1n)) / v(in_mic))
alterparam drive_pzo = 1
reset
ac lin 1 1k 1k
let pzo_leak = db((v(o1p) - v(o1n)) / v(in_pzo))

* packaged: piezo selected
alterparam sel = 1
reset
ac lin 1 1k 1k
let pzo_selected = db((v(o1p) - v(o1n)) / v(in_pzo))
alterparam drive_pzo = 0
reset
ac lin 1 1k 1k
let mic_leak = db((v(o1p) - v(o1n)) / v(in_mic))

* bare die, the same four runs
alterparam pkg = 0
alterparam sel = 0
reset
ac lin 1 1k 1k
let mic_selected = db((v(o1p) - v(o1n)) / v(in_mic))
alterparam drive_pzo = 1
reset
ac lin 1 1k 1k
let pzo_leak = db((v(o1p) - v(o1n)) / v(in_pzo))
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
let on_die_from_pzo_db = real(ac6.pzo_leak - ac5.mic_selected)
let on_die_from_mic_db = real(ac8.mic_leak - ac7.pzo_selected)
let on_die_worst_db = max(on_die_from_pzo_db, on_die_from_mic_db)
let on_die_mic_gain_db = real(ac5.mic_selected)
let on_die_pzo_gain_db = real(ac7.pzo_selected)
print mic_gain_db pzo_gain_db from_pzo_db from_mic_db worst_db
print on_die_mic_gain_db on_die_pzo_gain_db on_die_from_pzo_db on_die_from_mic_db on_die_worst_db
.endc
.end
