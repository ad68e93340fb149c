gm_stage2 block testbench

.subckt gm_stage2 vdd vss o1p o1n t2 t2b c2p c2n k2 o2p o2n
.include build/gm_stage2.spice
.ends

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8 ptat=1

Vdd vdd 0 {supply}
Vbench vdd_bench 0 {supply}

* range 0 pair tail, off in these runs
Rt2b t2b vdd 1g

* gain_dac stand-in: pfet mirrors fed by ideal currents, range 1 to start
It2 bias_t2 0 {10u*ptat}
XMd1 bias_t2 bias_t2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMo1 t2 bias_t2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Ic2p bias_c2p 0 1p
XMd2 bias_c2p bias_c2p vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMo2 c2p bias_c2p vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Ic2n bias_c2n 0 1p
XMd3 bias_c2n bias_c2n vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMo3 c2n bias_c2n vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Ik2 bias_k2 0 {5u*ptat}
XMd4 bias_k2 bias_k2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMo4 k2 bias_k2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* stage 1 outputs: 0.31 V common mode behind the R_L1 impedance
Vcm cm 0 {0.31*ptat}
Vinp inp cm dc 0 ac 0.5
Vinn cm inn dc 0 ac 0.5
Rinp inp o1p 16.1k
Rinn inn o1n 16.1k

X1 vdd 0 o1p o1n t2 t2b c2p c2n k2 o2p o2n gm_stage2

* stage 3 input pair at its largest tail as the load
I3 s3 0 {-30.5u*ptat}
XM3p d3p o2p s3 s3 sky130_fd_pr__pfet_01v8 L=1 W=500 nf=25 ad=72 as=75 pd=1015 ps=1055
XM3n d3n o2n s3 s3 sky130_fd_pr__pfet_01v8 L=1 W=500 nf=25 ad=72 as=75 pd=1015 ps=1055
R3p d3p 0 50k
R3n d3n 0 50k

.control
set num_threads=1
set noaskquit

* range 1
op
let o2_dc = (v(o2p) + v(o2n)) / 2
let o2_offset = v(o2p) - v(o2n)
let vsd_tail = v(vdd) - v(t2)
let vsd_pair = v(t2) - v(x1.drain_p)
let vsd_cascode = v(x1.drain_p) - v(o2p)
let vds_bleed = v(o2p)
echo "range1_o2_dc = $&o2_dc"
echo "range1_o2_offset = $&o2_offset"
echo "range1_vsd_tail = $&vsd_tail"
echo "range1_vsd_pair = $&vsd_pair"
echo "range1_vsd_cascode = $&vsd_cascode"
echo "range1_vds_bleed = $&vds_bleed"

ac dec 20 10 100meg
let a2_curve = db(mag(v(o2p) - v(o2n)))
meas ac a2_r1_db find a2_curve at=1k
let edge = a2_r1_db - 3
meas ac f_high_r1 when a2_curve = edge fall=last
echo "range1_a2_db = $&a2_r1_db"
echo "range1_f_high = $&f_high_r1"
set a2_r1_db = $&a2_r1_db

noise v(o2p,o2n) Vinp dec 20 100 10k
let noise_uv = inoise_total * 1e6
echo "range1_noise_100_10k_uv = $&noise_uv"
setplot previous
let nv = inoise_spectrum * 1e9
let density_100 = nv[0]
let density_1k = nv[20]
let density_10k = nv[40]
echo "range1_noise_100hz_nv = $&density_100"
echo "range1_noise_1khz_nv = $&density_1k"
echo "range1_noise_10khz_nv = $&density_10k"

* range 0: small tail plus the complement
* bias currents are PTAT like I_ref, so the bench scales them by ptat at each corner
let ptat = @Ik2[dc] / 5e-6
let tail = 0.631e-6 * ptat
let complement = 4.685e-6 * ptat
alter It2 dc = $&tail
alter Ic2p dc = $&complement
alter Ic2n dc = $&complement
op
let o2_dc = (v(o2p) + v(o2n)) / 2
let vsd_pair = v(t2) - v(x1.drain_p)
let vsd_complement = v(c2p) - v(o2p)
let vsd_c2_source = v(vdd) - v(c2p)
echo "range0_o2_dc = $&o2_dc"
echo "range0_vsd_pair = $&vsd_pair"
echo "range0_vsd_complement_cascode = $&vsd_complement"
echo "range0_vsd_complement_source = $&vsd_c2_source"

ac dec 20 10 100meg
let a2_curve = db(mag(v(o2p) - v(o2n)))
meas ac a2_r0_db find a2_curve at=1k
let edge = a2_r0_db - 3
meas ac f_high_r0 when a2_curve = edge fall=last
let range_step_db = $a2_r1_db - a2_r0_db
echo "range0_a2_db = $&a2_r0_db"
echo "range0_f_high = $&f_high_r0"
echo "range_step_db = $&range_step_db"

.endc

.end
