servo block testbench

.subckt servo vdd vss pd fast o2p o2n is
.include build/servo.spice
.ends

.subckt gm_stage2 vdd vss o1p o1n t2 t2bp t2bn c2p c2n k2 o2p o2n
.include build/gm_stage2.spice
.ends

* corner lines are rewritten by benches/blocks/run_servo_tb.sh
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-15
.param supply=1.8 ptat=1 logic=1.8 offset_o1=1.78m fast_level=1.8 pd_level=0

Vdd vdd 0 {supply}
Vbench vdd_bench 0 {supply}
Vservo vdd vdd_servo 0

* range 0 pair tail, off in these runs
Rt2bp t2bp vdd 1g
Rt2bn t2bn vdd 1g

* gain_dac stand-in: stage 2 in range 1, servo bias sunk by an nfet mirror
It2 bias_t2 0 {10u*ptat}
XMd1 bias_t2 bias_t2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMo1 t2 bias_t2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMo2 c2p vdd_bench vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMo3 c2n vdd_bench vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Ik2 bias_k2 0 {5u*ptat}
XMd4 bias_k2 bias_k2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMo4 k2 bias_k2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* the servo bias is off while pd is high in the transient, as the DAC turns it off
Iis vdd_bench bias_is dc {1u*ptat} pwl(0 0 20u 0 21u {1u*ptat})
XMd5 bias_is bias_is 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMo5 is bias_is 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage 1 outputs behind R_L1, with an input offset that gives about 20 mV at o2
Vcm cm 0 {0.31*ptat}
Vinp inp cm dc {offset_o1/2} ac 0
Vinn cm inn dc {offset_o1/2} ac 0
Rinp inp o1p 16.1k
Rinn inn o1n 16.1k

X2 vdd 0 o1p o1n t2 t2b c2p c2n k2 o2p o2n gm_stage2

* stage 3 input pair at its largest tail as the load
I3 s3 0 {-30.5u*ptat}
XM3p d3p o2p s3 s3 sky130_fd_pr__pfet_01v8 L=1 W=500 nf=25 ad=72 as=75 pd=1015 ps=1055
XM3n d3n o2n s3 s3 sky130_fd_pr__pfet_01v8 L=1 W=500 nf=25 ad=72 as=75 pd=1015 ps=1055
R3p d3p 0 50k
R3n d3n 0 50k

* loop break: series sources at the servo pins, zero at DC
Vbreakp o2p servo_p dc 0 ac 0
Vbreakn o2n servo_n dc 0 ac 0

* logic drivers
Vpd pd_src 0 dc {pd_level} pwl(0 {logic} 20u {logic} 20.01u 0)
Vfast fast_src 0 dc {fast_level} pwl(0 {logic} 280u {logic} 280.01u 0)
Rpd pd_src pd 1k
Rfast fast_src fast 1k

X1 vdd_servo 0 pd fast servo_p servo_n is out rep g3 g2 servo

* leakage probe, open unless altered: x held, servo inputs shorted
Vhold hold_node 0 0.3
Rhold hold_node x1.x 1e18
Rshort servo_p servo_n 1e18

.control
set num_threads=1
set noaskquit

* operating point in both modes
op
let o2_dc = (v(o2p) + v(o2n)) / 2
let null_fast_uv = (v(o2p) - v(o2n)) * 1e6
let current_ua = i(Vservo) * 1e6
echo "o2_dc = $&o2_dc"
echo "null_fast_uv = $&null_fast_uv"
echo "current_ua = $&current_ua"
print v(x1.x) v(x1.w) v(x1.h) v(x1.ref) v(x1.ftail) v(x1.tail) v(x1.itail)
alterparam fast_level=0
reset
op
let null_normal_uv = (v(o2p) - v(o2n)) * 1e6
let null_shift_uv = null_normal_uv - op1.null_fast_uv
echo "null_normal_uv = $&null_normal_uv"
echo "null_shift_uv = $&null_shift_uv"

* loop gain, series voltage injection at the servo pins
alter Vbreakp acmag=0.5
alter Vbreakn acmag=0.5
alter Vbreakn acphase=180
ac dec 20 0.01 10meg
let loop = -(v(o2p) - v(o2n)) / (v(servo_p) - v(servo_n))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_normal_hz when loop_db=0
meas ac phase_normal find loop_phase at=unity_normal_hz
let margin_normal_deg = 180 + phase_normal
echo "margin_normal_deg = $&margin_normal_deg"

* DC loop gain, finite because the divider outputs are cascoded rather than ideal
ac dec 5 1e-6 1e-5
let loop = -(v(o2p) - v(o2n)) / (v(servo_p) - v(servo_n))
let loop_db = db(loop)
meas ac dc_gain_db find loop_db at=1e-6
alterparam fast_level=1.8
reset
alter Vbreakp acmag=0.5
alter Vbreakn acmag=0.5
alter Vbreakn acphase=180
ac dec 20 1 100meg
let loop = -(v(o2p) - v(o2n)) / (v(servo_p) - v(servo_n))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_fast_hz when loop_db=0
meas ac phase_fast find loop_phase at=unity_fast_hz
let margin_fast_deg = 180 + phase_fast
echo "margin_fast_deg = $&margin_fast_deg"

* wake: pd released at 20 us, fast-settle until 280 us
alter Vbreakp acmag=0
alter Vbreakn acmag=0
alterparam fast_level=1.8
alterparam pd_level=1.8
reset
tran 0.1u 600u 0 0.2u
let o2_diff = v(o2p) - v(o2n)
meas tran standby_na avg i(Vservo) from=5u to=19u
let standby_na = standby_na * 1e9
echo "standby_na = $&standby_na"
meas tran offset_fast avg o2_diff from=270u to=279u
meas tran offset_after_fast avg o2_diff from=400u to=420u
let settle_error = abs(o2_diff - offset_fast)
meas tran settled_at when settle_error=0.1m fall=last from=21u to=279u
let settle_us = (settled_at - 20u) * 1e6
let fast_off_step_uv = (offset_after_fast - offset_fast) * 1e6
echo "settle_us = $&settle_us"
echo "fast_off_step_uv = $&fast_off_step_uv"
wrdata build/blocks/servo_wake.txt o2_diff v(x1.x) v(x1.w)

* current into x that does not scale with the OTA: x held at its null, servo inputs shorted
alterparam fast_level=0
alterparam pd_level=0
reset
op
let xnull = v(x1.x)
alter Vhold dc = xnull
alter Rhold = 1m
alter Rshort = 1m
op
let leak_pa = i(Vhold) * 1e12
echo "leak_pa = $&leak_pa"
.endc

.end
