palmic-preamp current: standby, then awake at code 31, from one transient
.include harness.spice
.param vdd=1.8 code=31
.include current_circuit.spice

.control
set num_threads=1
save i(vsup)
tran 1u 600u 0 1u
meas tran standby_a avg i(vsup) from=50u to=100u
meas tran active_a avg i(vsup) from=500u to=600u
let standby_ua = -standby_a * 1e6
let active_ua = -active_a * 1e6
print standby_ua active_ua

* standby again with every logic high at 1.62 V, the low end of a 1.8 V logic rail
alterparam high=1.62
reset
alter vlrange dc = 1.62
alter vlg3 dc = 1.62
alter vlg2 dc = 1.62
alter vlg1 dc = 1.62
alter vlg0 dc = 1.62
tran 1u 100u 0 1u
meas tran standby_logic_a avg i(vsup) from=50u to=100u
let standby_logic_ua = -standby_logic_a * 1e6
print standby_logic_ua
.endc
.end
