* palmic-preamp wake: settled values with pd and fast held low
.include wake_circuit.spice

vpdseq pdseq 0 0
vfastseq fastseq 0 0
vreadyseq readyseq 0 0

.control
set num_threads=1
alter vpdforce dc=0
alter vfastforce dc=0
op
let settled_dc_mic = v(out)
let supply = v(vdd)
print settled_dc_mic
ac lin 11 1k 2k
let settled_amp_mic = mag(v(out)[10]) * 0.5e-3 * sqrt(2)
let gain_error_db = abs(db(v(out)[0] / v(in_mic)[0]) - 40.5)
print settled_amp_mic gain_error_db
alter voffset dc = op1.supply
op
let settled_dc_pzo = v(out)
print settled_dc_pzo
ac lin 11 1k 2k
let settled_amp_pzo = mag(v(out)[10]) * 0.5e-3 * sqrt(2)
let gain_error_db = abs(db(v(out)[0] / v(in_pzo)[0]) - 40.5)
print settled_amp_pzo gain_error_db
.endc
