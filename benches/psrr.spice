palmic-preamp psrr: the gain from vdd to out at 100 Hz and 1 kHz at codes 0 and 31, the input quiet
.include drivers.spice
.include ../spice/palmic_preamp.spice
.param vdd=1.8

vsup vdd 0 dc {vdd} ac 1
xdut vdd 0 in_mic in_pzo out sel range g3 g2 g1 g0 pd fast palmic_preamp
xload out 0 load

vlsel lsel 0 0
xdsel lsel sel driver
vlpd lpd 0 0
xdpd lpd pd driver
vlfast lfast 0 0
xdfast lfast fast driver

* the electret's source is quiet; its impedance stays on the input
vemf emf 0 0
xmic emf in_mic 0 electret
vemf_pzo emf_pzo 0 0
xpzo emf_pzo in_pzo 0 piezo

.control
set num_threads=1
* noopiter skips the plain Newton attempt that fails at every operating point here; KLU as in the
* gain bench. It must stay out of .noise decks, where it breaks the analysis.
option noopiter klu
save v(out)
let supply = @vsup[dc]
foreach code 0 31
  let c = $code
  alter vlg0 dc = (c - 2 * floor(c / 2)) * const.supply
  alter vlg1 dc = (floor(c / 2) - 2 * floor(c / 4)) * const.supply
  alter vlg2 dc = (floor(c / 4) - 2 * floor(c / 8)) * const.supply
  alter vlg3 dc = (floor(c / 8) - 2 * floor(c / 16)) * const.supply
  alter vlrange dc = floor(c / 16) * const.supply
  * one decade of one point gives 100 Hz and 1 kHz from one operating point
  ac dec 1 100 1k
  let vdd_100_db = real(db(v(out)[0]))
  print vdd_100_db
  let vdd_1k_db = real(db(v(out)[1]))
  print vdd_1k_db
end
.endc
.end
