* palmic-preamp bench harness: supply, code drivers, the whole circuit and its load
.include drivers.spice
.include ../spice/palmic_preamp.spice

vsup vdd 0 {vdd}
xdut vdd 0 in_mic in_pzo out sel range g3 g2 g1 g0 pd fast palmic_preamp
xload out 0 load
