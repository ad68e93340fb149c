* palmic-preamp model: settled output DC and 2 kHz amplitude with pd and fast held low
.include sequencer_circuit.spice

vpd lpd 0 0
vfast lfast 0 0
vrst lrst 0 {vdd}
ven len 0 {vdd}

.control
set num_threads=1
op
let settled_dc = v(out)
print settled_dc
ac lin 11 1k 2k
let settled_amp = mag(v(out)[10]) * 0.5e-3 * sqrt(2)
print settled_amp
.endc
