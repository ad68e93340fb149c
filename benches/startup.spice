palmic-preamp startup: reference current after pd release, after supply ramps of 100 us and 10 ms, and after 50 us supply dips to 0 V and 0.7 V
.include drivers.spice
.param vdd=1.8 code=31 ramp=1u pd_release=100u pd_level={vdd}
.param steady=0 dip=1 edge=1u hold=50u low=0

* the operating points take the dc values: full supply, pd low
vsup vdd 0 dc {vdd} pwl(0 {steady*vdd} {ramp} {vdd} {dip} {vdd} {dip+edge} {low} {dip+edge+hold} {low} {dip+2*edge+hold} {vdd})
vlsel lsel 0 0
xdsel lsel sel driver
vlpd lpd 0 dc 0 pwl(0 {pd_level} {pd_release} {pd_level} {pd_release+10n} 0)
xdpd lpd pd driver
vlfast lfast 0 0
xdfast lfast fast driver
vemf emf 0 0
xmic emf in_mic 0 electret
xpzo emf in_pzo 0 piezo

* the whole chain, with an ammeter in the reference output
xbias vdd 0 pd ib_ref bias_ref
vref ib_ref ib 0
xdac vdd 0 pd fast sel range g3 g2 g1 g0 ib t1m t1p t2 t2b t2b c2p c2n t3a t3b t3c t3d is k2 rep out gain_dac
xin vdd 0 in_mic in_pzo t1m t1p fast sel o1p o1n input_stage
xs2 vdd 0 o1p o1n t2 t2b c2p c2n k2 o2p o2n gm_stage2
xs3 vdd 0 o2p o2n t3a t3b t3c t3d rep out gm_stage3
xservo vdd 0 pd fast o2p o2n is out rep g3 g2 servo
xload out 0 load

* gear integration: under trapezoidal steps the ammeter's branch current drifts at ff 70 C while
* every node of the reference already sits at its operating point
.options method=gear

.control
set num_threads=1
* KLU gave the sparse solver's five runs to five digits at ff 1.98 V 70 C
option klu
save i(vref) v(vdd) v(pd)

* 0.5 us steps: against 0.1 us steps each start time moved by at most 0.16 us at tt (ngspice runs of
* the deck of revision ebd1567), against
* the 50 us limit, and the deck runs in half the time
* pd released at 100 us on a steady supply
op
let iref_op = i(vref)
print iref_op
tran 0.5u 300u 0 0.5u
meas tran t_start when v(pd)=0.9 fall=1
wrdata startup_1.txt i(vref) v(vdd)

* 100 us supply ramp, pd low
alterparam ramp=100u
alterparam pd_release=1n
reset
op
let iref_op = i(vref)
print iref_op
tran 0.5u 400u 0 0.5u
meas tran t_start when v(vdd)=1.62 rise=1
wrdata startup_2.txt i(vref) v(vdd)

* 10 ms supply ramp, in 5 us steps: the reference is up long before vdd reaches 1.62 V. Against 2 us
* steps the worst start time at tt stayed at 10.42 us, and the planted start-up fault still fails the
* row at every corner (signoff sim of the startup bench on the circuit of revision 872c963). At tt the
* run took 28 s in the two-core CI run of b5c2c46, against 55 s in 2 us steps in a signoff sim of
* 872c963 beside other jobs
alterparam ramp=10m
reset
op
let iref_op = i(vref)
print iref_op
tran 5u 10.3m 0 5u
meas tran t_start when v(vdd)=1.62 rise=1
wrdata startup_3.txt i(vref) v(vdd)

* supply dip to 0 V from 20 us, pd low throughout: 1 us edges, 50 us at the bottom. At ss vdd
* starts at exactly 1.62 V, where ngspice's when finds no rise, so the search starts at the bottom.
alterparam steady=1
alterparam ramp=1u
alterparam pd_level=0
alterparam dip=20u
reset
op
let iref_op = i(vref)
print iref_op
tran 0.5u 300u 0 0.5u
meas tran t_start when v(vdd)=1.62 rise=1 from=21u
wrdata startup_4.txt i(vref) v(vdd)

* the same dip to 0.7 V
alterparam low=0.7
reset
op
let iref_op = i(vref)
print iref_op
tran 0.5u 300u 0 0.5u
meas tran t_start when v(vdd)=1.62 rise=1 from=21u
wrdata startup_5.txt i(vref) v(vdd)
.endc
.end
