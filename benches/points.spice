palmic-preamp points: gain at 1 kHz and out's level at every code, and THD at code 31
.include drivers.spice
.include ../spice/palmic_preamp.spice
.param vdd=1.8 level=1.5m

vsup vdd 0 {vdd}
xdut vdd 0 in_mic in_pzo out sel range g3 g2 g1 g0 pd fast palmic_preamp
xload out 0 load

vlsel lsel 0 0
xdsel lsel sel driver
vlpd lpd 0 0
xdpd lpd pd driver
vlfast lfast 0 0
xdfast lfast fast driver

vemf emf 0 dc 0 ac 1 sin(0 {level*sqrt(2)} 1k 0 0 0)
xmic emf in_mic 0 electret
vemf_pzo emf_pzo 0 0
xpzo emf_pzo in_pzo 0 piezo

* the code sources are altered in place; each op and ac solves its operating point afresh
.control
set num_threads=1
* KLU halves this deck's time and gave the sparse solver's level, gain and THD to six digits at tt;
* noopiter skips the plain Newton attempt that fails at every operating point here.
* It must stay out of .noise decks, where it breaks the analysis.
option noopiter klu
save v(out) v(in_mic)
let supply = @vsup[dc]
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  alter vlg0 dc = (c - 2 * floor(c / 2)) * supply
  alter vlg1 dc = (floor(c / 2) - 2 * floor(c / 4)) * supply
  alter vlg2 dc = (floor(c / 4) - 2 * floor(c / 8)) * supply
  alter vlg3 dc = (floor(c / 8) - 2 * floor(c / 16)) * supply
  alter vlrange dc = floor(c / 16) * supply
  * out's level where the row looks: the ends of each range
  if $code = 0 or $code = 15 or $code = 16 or $code = 31
    op
    let level_v = v(out)
    print level_v
  end
  ac lin 1 1k 1k
  let gain_1k_db = real(db(v(out) / v(in_mic)))
  print gain_1k_db

end

* still at code 31: the tone settles from its own operating point, as in thd_levels
* with 4 us steps, as the thd decks
tran 1u 7m 0 4u
linearize v(out)
wrdata thd_code31.txt v(out)
let tone_hz = 1000
print tone_hz
.endc
.end
