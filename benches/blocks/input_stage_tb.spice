input_stage block testbench

.subckt input_stage vdd vss in_mic in_pzo t1m t1p fast sel o1p o1n
.include build/input_stage.spice
.ends

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8 sel=0 fast_level=0
.param ptat=1 tail={20u*ptat}

Vdd vdd 0 {supply}
Vbench vdd_bench 0 {supply}
Vfast fast_drive 0 {fast_level*supply}
Rfast fast_drive fast 1k
Vsel sel_drive 0 {sel*supply}
Rsel sel_drive sel 1k

* gain_dac stand-in: one pfet mirror per tail
Imic bias_mic 0 {tail*(1-sel)+1p}
XMd1 bias_mic bias_mic vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMo1 t1m bias_mic vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Ipzo bias_pzo 0 {tail*sel+1p}
XMd2 bias_pzo bias_pzo vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMo2 t1p bias_pzo vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* electret and piezo sources
Vmic mic_src 0 dc 0 ac 1
Rmic mic_src mic_rc 2.2k noisy=0
Cmic mic_rc in_mic 1u
Vpzo pzo_src 0 dc 0 ac 0
Cpzo pzo_src in_pzo 4.7n

X1 vdd 0 in_mic in_pzo t1m t1p fast sel o1p o1n input_stage

* stage 2 input pair as the load
I2 s2 0 {-10u*ptat}
XM2p d2p o1p s2 s2 sky130_fd_pr__pfet_01v8 L=3.5 W=600 nf=30 ad=87 as=90 pd=1217 ps=1258
XM2n d2n o1n s2 s2 sky130_fd_pr__pfet_01v8 L=3.5 W=600 nf=30 ad=87 as=90 pd=1217 ps=1258
R2p d2p 0 50k
R2n d2n 0 50k

.control
set num_threads=1
set noaskquit

op
let vsd_tail = v(vdd) - v(t1m)
let vsd_pair = v(x1.sa_mic) - v(o1n)
let o1_dc = (v(o1p) + v(o1n)) / 2
let o1_offset = v(o1p) - v(o1n)
let foot = v(x1.foot)
let tail_node = v(t1m)
echo "o1_dc = $&o1_dc"
echo "o1_offset = $&o1_offset"
echo "foot = $&foot"
echo "tail_node = $&tail_node"
echo "vsd_tail = $&vsd_tail"
echo "vsd_pair = $&vsd_pair"

ac lin 1 1k 1k
let a1 = mag(v(o1p) - v(o1n)) / mag(v(in_mic))
let a1_db = db(a1)
let a1_source_db = db(mag(v(o1p) - v(o1n)))
let mic_out = mag(v(o1p) - v(o1n))
set mic_out = $&mic_out
echo "a1 = $&a1"
echo "a1_db = $&a1_db"
echo "a1_source_db = $&a1_source_db"
set a1_source_db = $&a1_source_db

alter @Vmic[acmag] = 0
alter @Vpzo[acmag] = 1
ac lin 1 1k 1k
let crosstalk_db = db(mag(v(o1p) - v(o1n)) / $mic_out)
echo "crosstalk_db = $&crosstalk_db"
alter @Vmic[acmag] = 1
alter @Vpzo[acmag] = 0

ac dec 20 1 10meg
let a1_curve = db(mag(v(o1p) - v(o1n)))
meas ac a1_peak max a1_curve
let edge = a1_peak - 3
meas ac f_high when a1_curve = edge fall=last
echo "f_high = $&f_high"

noise v(o1p,o1n) Vmic dec 20 100 10k
let noise_uv = inoise_total * 1e6
echo "noise_100_10k_uv = $&noise_uv"
setplot previous
let nv = inoise_spectrum * 1e9
let density_100 = nv[0]
let density_1k = nv[20]
let density_10k = nv[40]
echo "noise_100hz_nv = $&density_100"
echo "noise_1khz_nv = $&density_1k"
echo "noise_10khz_nv = $&density_10k"

tran 0.1u 40u
meas tran idle_current avg i(Vdd) from=20u to=40u
let idle_ua = -idle_current * 1e6
echo "idle_ua = $&idle_ua"

* fast-settle: the gates are muted and the inputs keep their bias
let supply_now = v(vdd)[0]
alter Vfast dc = $&supply_now
ac lin 1 1k 1k
let mute_db = db(mag(v(o1p) - v(o1n))) - $a1_source_db
echo "mute_db = $&mute_db"
.endc

.end
