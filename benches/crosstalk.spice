palmic-preamp crosstalk: code 31, each input driven while deselected, against the selected path, packaged and bare die
.include drivers.spice
.include package.spice
.include ../spice/palmic_preamp.spice
.param vdd=1.8 code=31 sel=0 drive_pzo=0

* The die's vss sits behind the package and the sources return to the board's ground. R_G and its
* 5 pF are on the die (res_high_po and MIM), so they return to the die's vss, where out is read.
vsup vdd 0 {vdd}
xpkg vss in_mic in_pzo package
xdut vdd vss in_mic in_pzo out sel range g3 g2 g1 g0 pd fast palmic_preamp
xload out vss load

vlsel lsel 0 {vdd*sel}
xdsel lsel sel driver
vlpd lpd 0 0
xdpd lpd pd driver
vlfast lfast 0 0
xdfast lfast fast driver

vemf_mic emf_mic 0 dc 0 ac {1-drive_pzo}
vemf_pzo emf_pzo 0 dc 0 ac {drive_pzo}
xmic emf_mic in_mic 0 electret
xpzo emf_pzo in_pzo 0 piezo

.control
set num_threads=1
save v(out) v(vss) v(in_mic) v(in_pzo)

* packaged: electret selected, its own path and then the piezo driven
ac lin 1 1k 1k
let mic_selected = db(v(out, vss) / v(in_mic))
alterparam drive_pzo = 1
reset
ac lin 1 1k 1k
let pzo_leak = db(v(out, vss) / v(in_pzo))

* packaged: piezo selected
alterparam sel = 1
reset
ac lin 1 1k 1k
let pzo_selected = db(v(out, vss) / v(in_pzo))
alterparam drive_pzo = 0
reset
ac lin 1 1k 1k
let mic_leak = db(v(out, vss) / v(in_mic))

* bare die, the same four runs
alterparam pkg = 0
alterparam sel = 0
reset
ac lin 1 1k 1k
let mic_selected = db(v(out, vss) / v(in_mic))
alterparam drive_pzo = 1
reset
ac lin 1 1k 1k
let pzo_leak = db(v(out, vss) / v(in_pzo))
alterparam sel = 1
reset
ac lin 1 1k 1k
let pzo_selected = db(v(out, vss) / v(in_pzo))
alterparam drive_pzo = 0
reset
ac lin 1 1k 1k
let mic_leak = db(v(out, vss) / v(in_mic))

let from_pzo_db = real(ac2.pzo_leak - ac1.mic_selected)
let from_mic_db = real(ac4.mic_leak - ac3.pzo_selected)
let worst_db = max(from_pzo_db, from_mic_db)
let on_die_from_pzo_db = real(ac6.pzo_leak - ac5.mic_selected)
let on_die_from_mic_db = real(ac8.mic_leak - ac7.pzo_selected)
let on_die_worst_db = max(on_die_from_pzo_db, on_die_from_mic_db)
print from_pzo_db from_mic_db worst_db
print on_die_from_pzo_db on_die_from_mic_db on_die_worst_db
.endc
.end
