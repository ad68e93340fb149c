gain_dac block testbench
* Run from the repository root after make build/gain_dac.spice. The netlist keeps its
* subcircuit lines commented, so it is included flat and its ports are the nodes below.
* Corner: change tt below and the supply and temperature together.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 27
.include build/gain_dac.spice

* supplies, the DAC alone on vdd
Vdd vdd 0 {supply}
Vss vss 0 0
Vbench bench_vdd 0 {supply}

* logic pins through 1k
Vpd bench_pd 0 pwl(0 {supply} 20u {supply} 20.01u 0)
Rpd bench_pd pd 1k
Vfast bench_fast 0 pwl(0 {supply} 300u {supply} 300.01u 0)
Rfast bench_fast fast 1k
Vsel bench_sel 0 0
Rsel bench_sel sel 1k
Vrange bench_range 0 {supply}
Rrange bench_range range 1k
Vg3 bench_g3 0 {supply}
Rg3 bench_g3 g3 1k
Vg2 bench_g2 0 {supply}
Rg2 bench_g2 g2 1k
Vg1 bench_g1 0 {supply}
Rg1 bench_g1 g1 1k
Vg0 bench_g0 0 {supply}
Rg0 bench_g0 g0 1k

* reference, a bias_ref-like PMOS mirror that starts with pd
Iref bench_pg 0 pwl(0 0 20u 0 22u 0.5u)
XB1 bench_pg bench_pg bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 L=2 W=14
XB2 ib bench_pg bench_vdd bench_vdd sky130_fd_pr__pfet_01v8 L=2 W=14

* stage loads: PMOS pairs with gates at their DC input level
Vin1 bench_in1 0 0.06
Vin2 bench_in2 0 0.31
Vin3 bench_in3 0 0.32
XL1 bench_d1m bench_in1 t1m t1m sky130_fd_pr__pfet_01v8 L=1 W=333
Vm1m bench_d1m 0 0
XL2 bench_d1p bench_in1 t1p t1p sky130_fd_pr__pfet_01v8 L=1 W=333
Vm1p bench_d1p 0 0
XL3 bench_d2 bench_in2 t2 t2 sky130_fd_pr__pfet_01v8 L=1 W=333
Vm2 bench_d2 0 0
XL3b bench_d2b bench_in2 t2b t2b sky130_fd_pr__pfet_01v8 L=1 W=21
Vm2b bench_d2b 0 0
XL4 bench_d3 bench_in3 t3 t3 sky130_fd_pr__pfet_01v8 L=1 W=500
Vm3 bench_d3 0 0
XL5 c2p bench_c2p 0 sky130_fd_pr__res_high_po W=1.41 L=290
Vmc2p bench_c2p 0 0
XL6 c2n bench_c2n 0 sky130_fd_pr__res_high_po W=1.41 L=290
Vmc2n bench_c2n 0 0
XL7 is is bench_is bench_is sky130_fd_pr__pfet_01v8 L=1 W=2
Vmis bench_vdd bench_is 0
XL8 k2 k2 bench_k2 0 sky130_fd_pr__nfet_01v8 L=4 W=4
Vmk2 bench_k2 0 0
XL9 b3 bench_b3 0 sky130_fd_pr__res_high_po W=1.41 L=600
Vmb3 bench_b3 0 0
.save all @m.xl4.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
let vsupply = 1.8
let vhigh = vsupply

* every gain code at range 1, sel 0, from operating points
* Results are carried in shell variables because each op starts a new plot.
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @iref[pwl] = [ 0 0.5u 1 0.5u ]
alter @vfast[pwl] = [ 0 0 1 0 ]
set worst = 0
set previous = 0
set step_min = 100
set step_max = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vg0 dc = ($code % 2) * vhigh
  alter vg1 dc = (floor($code / 2) % 2) * vhigh
  alter vg2 dc = (floor($code / 4) % 2) * vhigh
  alter vg3 dc = floor($code / 8) * vhigh
  op
  let t3_ua = i(vm3) * 1e6
  let error_db = 20 * log10(t3_ua / (2.29 * 1.1885 ^ $code))
  echo "t3_ua_code$code = $&t3_ua error_db = $&error_db"
  if abs(error_db) > abs($worst)
    set worst = $&error_db
  end
  if $code > 0
    let step = 20 * log10(t3_ua / $previous)
    if step < $step_min
      set step_min = $&step
    end
    if step > $step_max
      set step_max = $&step
    end
  end
  set previous = $&t3_ua
end
echo "t3_worst_error_db = $worst"
echo "t3_step_min_db = $step_min"
echo "t3_step_max_db = $step_max"

* fixed outputs in both range and sel states, at code 15
foreach r 1 0
  foreach s 0 1
    alter vrange dc = $r * vhigh
    alter vsel dc = $s * vhigh
    op
    let t1m_ua = i(vm1m) * 1e6
    let t1p_ua = i(vm1p) * 1e6
    let t2_ua = i(vm2) * 1e6
    let c2p_ua = i(vmc2p) * 1e6
    let c2n_ua = i(vmc2n) * 1e6
    let is_ua = i(vmis) * 1e6
    let k2_ua = i(vmk2) * 1e6
    let b3_ua = i(vmb3) * 1e6
    let sourced = t1m_ua + t1p_ua + t2_ua + c2p_ua + c2n_ua + i(vm3) * 1e6 + k2_ua + b3_ua
    let overhead_ua = -i(vdd) * 1e6 - sourced
    let node_t1m = v(t1m)
    let node_t2 = v(t2)
    let node_t3 = v(t3)
    echo "range$r sel$s: t1m_ua = $&t1m_ua t1p_ua = $&t1p_ua t2_ua = $&t2_ua c2p_ua = $&c2p_ua c2n_ua = $&c2n_ua"
    echo "range$r sel$s: is_ua = $&is_ua k2_ua = $&k2_ua b3_ua = $&b3_ua overhead_ua = $&overhead_ua"
    echo "range$r sel$s: node_t1m = $&node_t1m node_t2 = $&node_t2 node_t3 = $&node_t3"
  end
end

* drain voltage sensitivity at code 15, each node moved by 0.2 V through its load gate
alter vrange dc = vhigh
alter vsel dc = 0
alter vin3 dc = 0.22
op
set low = $&i(vm3)
set node_low = $&v(t3)
alter vin3 dc = 0.42
op
let t3_compliance_pct = 100 * ($low - i(vm3)) / i(vm3)
let node_high = v(t3)
echo "t3_compliance_pct = $&t3_compliance_pct for t3 from $node_low to $&node_high V"
alter vin3 dc = 0.32
alter vin2 dc = 0.21
op
set low = $&i(vm2)
set node_low = $&v(t2)
alter vin2 dc = 0.41
op
let t2_compliance_pct = 100 * ($low - i(vm2)) / i(vm2)
let node_high = v(t2)
echo "t2_compliance_pct = $&t2_compliance_pct for t2 from $node_low to $&node_high V"
alter vin2 dc = 0.31
alter vin1 dc = -0.04
op
set low = $&i(vm1m)
set node_low = $&v(t1m)
alter vin1 dc = 0.16
op
let t1_compliance_pct = 100 * ($low - i(vm1m)) / i(vm1m)
let node_high = v(t1m)
echo "t1_compliance_pct = $&t1_compliance_pct for t1m from $node_low to $&node_high V"
alter vin1 dc = 0.06

* wake from power-down at code 15, fast until 300 us
alter @vpd[pwl] = [ 0 $&vsupply 20u $&vsupply 20.01u 0 ]
alter @iref[pwl] = [ 0 0 20u 0 22u 0.5u ]
alter @vfast[pwl] = [ 0 $&vsupply 300u $&vsupply 300.01u 0 ]
tran 0.1u 600u 0 0.1u
let t3_tran = @m.xl4.msky130_fd_pr__pfet_01v8[id]
meas tran standby avg i(vdd) from=5u to=15u
meas tran t3_fast avg t3_tran from=280u to=300u
meas tran t3_final avg t3_tran from=550u to=600u
let outside = abs(t3_tran - t3_final) gt 0.002 * t3_final
let early = time lt 300u
let t3_settle_us = (vecmax(outside * early * time) - 20u) * 1e6
let step_pct = 100 * (t3_final - t3_fast) / t3_final
let standby_na = -standby * 1e9
echo "standby_na = $&standby_na"
echo "t3_settle_0p2pct_us = $&t3_settle_us"
echo "t3_fast_off_step_pct = $&step_pct"
.endc
.end
