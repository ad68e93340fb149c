gm_stage3 block testbench

.subckt gm_stage3 vdd vss o2p o2n t3 t3b b3 out
.include build/gm_stage3.spice
.ends

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8 peak=14m ptat=1

Vdd vdd 0 {supply}
Vbench vdd_bench 0 {supply}

* gain_dac stand-in: pfet mirrors fed by ideal currents, one for each pair
It3 bias_t3 0 0
XMd1 bias_t3 bias_t3 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=64 nf=8 ad=9.28 as=11.6 pd=36.64 ps=45.8
XMo1 t3 bias_t3 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=64 nf=8 ad=9.28 as=11.6 pd=36.64 ps=45.8
It3b bias_t3b 0 {2.57u*ptat}
XMd3 bias_t3b bias_t3b vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMo3 t3b bias_t3b vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Ib3 bias_b3 0 {1u*ptat}
XMd2 bias_b3 bias_b3 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo2 b3 bias_b3 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 2 outputs: 0.33 V common mode behind R_L2
Vcm cm 0 {0.33*ptat}
Vinp inp cm dc 0 ac 0.5 sin(0 {peak/2} 1k)
Vinn cm inn dc 0 ac 0.5 sin(0 {peak/2} 1k)
Rinp inp o2p 133k
Rinn inn o2n 133k

X1 vdd 0 o2p o2n t3a t3b t3c t3d b3 out gm_stage3

* R_G and the pad load
XRG out 0 0 sky130_fd_pr__res_high_po W=5.73 L=876 mult=1 m=1
CG out 0 5p

.control
set num_threads=1
set noaskquit

* bias currents are PTAT like I_ref, so the bench scales them by ptat at each corner
* codes 0 to 7 run on the small pair (t3b), codes 8 to 15 on the large one (t3)
let ptat = @It3b[dc] / 2.57e-6
let codes = vector(16)
let tails = ptat * 2.57e-6 * 1.1885 ^ codes
foreach code 0 4 7 8 12 15
  let tail = tails[$code]
  if $code < 8
    alter It3 dc = 0
    alter It3b dc = $&tail
  else
    alter It3b dc = 0
    alter It3 dc = $&tail
  end
  op
  let out_dc = v(out)
  let source = v(t3)
  if $code < 8
    let source = v(t3b)
  end
  let vsd_pair = source - v(x1.drain_p)
  let vsd_cascode = v(x1.drain_p) - v(out)
  let vsd_tail = v(vdd) - source
  echo "out_dc_code$code = $&out_dc"
  echo "vsd_pair_code$code = $&vsd_pair"
  echo "vsd_cascode_code$code = $&vsd_cascode"
  echo "vsd_tail_code$code = $&vsd_tail"
  ac dec 10 1k 10meg
  let a3_curve = db(mag(v(out)))
  meas ac a3_db find a3_curve at=1k
  let ideal_db = db(tails[0] / ptat * 1.1885 ^ $code * 50e3 / (4 * 0.0574))
  let a3_error_db = a3_db - ideal_db
  let edge = a3_db - 3
  meas ac f_high when a3_curve = edge fall=last
  echo "a3_db_code$code = $&a3_db"
  echo "a3_error_db_code$code = $&a3_error_db"
  echo "f_high_code$code = $&f_high"
end

* linearity at the smallest tail, 14 mV peak differential
let tail = tails[0]
alter It3 dc = 0
alter It3b dc = $&tail
tran 2u 6m
meas tran out_pp pp v(out) from=2m to=6m
echo "out_pp_14mv_code0 = $&out_pp"
linearize v(out)
fourier 1k v(out)
.endc

.end
