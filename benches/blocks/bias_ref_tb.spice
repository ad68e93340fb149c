bias_ref block testbench
* Run from the repository root after make build/bias_ref.spice. The netlist keeps its
* subcircuit lines commented, so it is included flat and its ports are the nodes below.
* Corner: change tt below and the supply, temperature and pd high level together.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 27
.include build/bias_ref.spice

* supply and power-down
Vdd vdd 0 pwl(0 {supply} 1 {supply})
Vss vss 0 0
Vpd pdin 0 pwl(0 {supply} 20u {supply} 20.01u 0)
Rpd pdin pd 1k

* load, the DAC input diode that closes the core: eight self-cascoded units
XD dmid ib vss vss sky130_fd_pr__nfet_01v8 L=16 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XDC ib ib dmid vss sky130_fd_pr__nfet_01v8 L=4 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
.save all @m.xd.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
* The load current is the diode's channel current because a series probe also
* carries the trapezoidal ringing of the node capacitance.
let vsupply = 1.8

* release from power-down at 20 us
tran 50n 200u 0 50n
let iload = @m.xd.msky130_fd_pr__nfet_01v8[id]
meas tran ipd avg i(vdd) from=5u to=15u
meas tran ion avg iload from=180u to=200u
meas tran irun avg i(vdd) from=180u to=200u
let i90 = 0.9 * ion
meas tran tpd when iload=i90 rise=1
let startup_us = (tpd - 20u) * 1e6
let outside = abs(iload - ion) gt 0.02 * ion
let settle_us = (vecmax(outside * time) - 20u) * 1e6
let iref_ua = ion * 1e6
let supply_ua = -irun * 1e6
let standby_na = -ipd * 1e9
echo "iref_ua = $&iref_ua"
echo "supply_ua = $&supply_ua"
echo "standby_na = $&standby_na"
echo "startup_pd_us = $&startup_us"
echo "settle_2pct_pd_us = $&settle_us"

* supply ramps with pd low, timed from vdd crossing 1.62 V
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vdd[pwl] = [ 0 0 10u 0 110u $&vsupply ]
tran 50n 300u 0 50n
let iload = @m.xd.msky130_fd_pr__nfet_01v8[id]
meas tran tx when v(vdd)=1.62 rise=1
meas tran ion avg iload from=250u to=300u
let i90 = 0.9 * ion
meas tran t90 when iload=i90 rise=last
let ramp_us = (max(t90, tx) - tx) * 1e6
echo "startup_ramp_100us_us = $&ramp_us"

alter @vdd[pwl] = [ 0 0 10u 0 10.01m $&vsupply ]
tran 5u 10.2m 0 5u
let iload = @m.xd.msky130_fd_pr__nfet_01v8[id]
meas tran tx when v(vdd)=1.62 rise=1
meas tran ion avg iload from=10.1m to=10.2m
let i90 = 0.9 * ion
meas tran t90 when iload=i90 rise=last
let ramp_us = (max(t90, tx) - tx) * 1e6
echo "startup_ramp_10ms_us = $&ramp_us"

* temperature, from the operating point
alter @vdd[pwl] = [ 0 $&vsupply 1 $&vsupply ]
foreach t 0 27 70
  set temp = $t
  op
  let iref_ua = @m.xd.msky130_fd_pr__nfet_01v8[id] * 1e6
  echo "iref_ua_at_$t = $&iref_ua"
end
.endc

.nodeset v(pg)=0.8 v(ib)=0.6 v(s)=1.6 v(x)=0
.end
