palmic-preamp servo: null and loop gain of the offset servo at codes 31 and 3, normal and fast-settle
.include drivers.spice
.param vdd=1.8 code=31 fastmode=0

vsup vdd 0 {vdd}
vlsel lsel 0 0
xdsel lsel sel driver
vlpd lpd 0 0
xdpd lpd pd driver
vlfast lfast 0 {vdd*fastmode}
xdfast lfast fast driver
vemf emf 0 0
xmic emf in_mic 0 electret
xpzo emf in_pzo 0 piezo

* the whole chain; the loop is cut at the servo's sensing gate, out
xbias vdd 0 pd ib bias_ref
xdac vdd 0 pd fast sel range g3 g2 g1 g0 ib t1m t1p t2 t2b t2b c2p c2n t3a t3b t3c t3d is k2 rep out gain_dac
xin vdd 0 in_mic in_pzo t1m t1p fast sel o1p o1n input_stage
xs2 vdd 0 o1p o1n t2 t2b c2p c2n k2 o2p o2n gm_stage2
xs3 vdd 0 o2p o2n t3a t3b t3c t3d rep out gm_stage3
xservo vdd 0 pd fast o2p o2n is sense rep g3 g2 servo
vinj sense out dc 0 ac 1
xload out 0 load

* leakage probe, open until altered
vhold hold 0 0
rhold hold xservo.x 1e18
rshort sense rep 1e18

.control
set num_threads=1
save v(sense) v(out) v(rep) v(xservo.x)

* null and loop gain in each mode, at code 31 and at code 3, where the loop is fastest in range 0
foreach code 31 3
  alterparam code = $code
  foreach mode 1 0
    alterparam fastmode = $mode
    reset
    op
    let null_uv = (v(out) - v(rep)) * 1e6
    if $mode = 1
      let null_fast_uv = null_uv
      print null_fast_uv
    else
      let null_normal_uv = null_uv
      let x_null = v(xservo.x)
      print null_normal_uv
    end
    ac dec 40 0.1 10meg
    let loop = -v(out) / v(sense)
    let loop_db = db(loop)
    let loop_deg = 180 * cph(loop) / pi
    meas ac unity_hz when loop_db=0 fall=1
    meas ac loop_phase find loop_deg at=unity_hz
    let margin = 180 + loop_phase
    if $mode = 1
      let margin_fast_deg = margin
      let unity_fast_hz = unity_hz
      print unity_fast_hz margin_fast_deg
    else
      let margin_normal_deg = margin
      let unity_normal_hz = unity_hz
      print unity_normal_hz margin_normal_deg
    end
  end
end
* op1/ac1 fast and op2/ac2 normal at code 31, op3/ac3 and op4/ac4 at code 3
let null_shift_uv = op2.null_normal_uv - op1.null_fast_uv
let null_shift_code3_uv = op4.null_normal_uv - op3.null_fast_uv
let phase_margin_deg = min(min(ac1.margin_fast_deg, ac2.margin_normal_deg), min(ac3.margin_fast_deg, ac4.margin_normal_deg))
print null_shift_uv null_shift_code3_uv phase_margin_deg

* Current into x that does not scale with the OTA, at code 3: x is held at its normal-mode null by
* vhold and the servo's inputs are shorted, so the OTA's output is zero and vhold carries the rest.
alter vhold dc = op4.x_null
alter rhold = 1m
alter rshort = 1m
op
let leak_pa = i(vhold) * 1e12
let held_uv = (v(xservo.x) - op4.x_null) * 1e6
print leak_pa held_uv
.endc
.end
