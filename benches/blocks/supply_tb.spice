palmic-preamp output level at every code and supply rejection at codes 0 and 31
* Run by make supply, which writes header.spice and cells.spice into the run folder.
.include header.spice
.include cells.spice
.include drivers.spice
.include ../../../../spice/palmic_preamp.spice

vsup vdd 0 dc {vdd} ac 0
xdut vdd 0 in_mic in_pzo out sel range g3 g2 g1 g0 pd fast palmic_preamp
xload out 0 load
vlsel lsel 0 0
xdsel lsel sel driver
vlpd lpd 0 0
xdpd lpd pd driver
vlfast lfast 0 0
xdfast lfast fast driver
vemf_mic emf_mic 0 dc 0 ac 0
vemf_pzo emf_pzo 0 dc 0 ac 0
xmic emf_mic in_mic 0 electret
xpzo emf_pzo in_pzo 0 piezo

.control
set num_threads=1
save v(out) v(vdd) v(in_mic)
op
let supply = v(vdd)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  alter vlg0 dc = (c - 2 * floor(c / 2)) * op1.supply
  alter vlg1 dc = (floor(c / 2) - 2 * floor(c / 4)) * op1.supply
  alter vlg2 dc = (floor(c / 4) - 2 * floor(c / 8)) * op1.supply
  alter vlg3 dc = (floor(c / 8) - 2 * floor(c / 16)) * op1.supply
  alter vlrange dc = floor(c / 16) * op1.supply
  op
  echo "level $code $&v(out)"
  if $code = 0 or $code = 31
    alter vsup ac = 1
    alter vemf_mic ac = 0
    foreach frequency 100 1k
      ac lin 1 $frequency $frequency
      let from_supply = real(db(v(out)))
      echo "supply $code $frequency out_per_vdd_db $&from_supply"
    end
    alter vsup ac = 0
    alter vemf_mic ac = 1
    foreach frequency 100 1k
      ac lin 1 $frequency $frequency
      let from_input = real(db(v(out) / v(in_mic)))
      echo "signal $code $frequency out_per_input_db $&from_input"
    end
    alter vemf_mic ac = 0
  end
end
.endc
.end
