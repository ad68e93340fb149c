* palmic-preamp model fit: supply current in power-down, then awake at code 31
.include ../harness.spice
.param code=31

.include ../current_circuit.spice

.control
set num_threads=1
save i(vsup)
tran 1u 600u 0 1u
meas tran standby_a avg i(vsup) from=50u to=100u
meas tran active_a avg i(vsup) from=500u to=600u
let standby_ua = -standby_a * 1e6
let active_ua = -active_a * 1e6
print standby_ua active_ua
.endc
