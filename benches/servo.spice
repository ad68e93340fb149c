palmic-preamp servo: null and loop gain of the offset servo at code 31, normal and fast-settle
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

* the whole chain; the servo's port is cut from o2 by the injection sources
xbias vdd 0 pd ib bias_ref
xdac vdd 0 pd fast sel range g3 g2 g1 g0 ib t1m t1p t2 t2bp t2bn c2p c2n t3a t3b t3c t3d is k2 b3 out gain_dac
xin vdd 0 in_mic in_pzo t1m t1p fast sel o1p o1n input_stage
xs2 vdd 0 o1p o1n t2 t2bp t2bn c2p c2n k2 o2p o2n gm_stage2
xs3 vdd 0 o2p o2n t3a t3b t3c t3d b3 out gm_stage3
xservo vdd 0 pd fast sp sn is servo
vinjp sp o2p dc 0 ac 0.5
vinjn sn o2n dc 0 ac -0.5
xload out 0 load

* leakage probe, open until altered
vhold hold 0 0
rhold hold xservo.x 1e18
rshort sp sn 1e18

.control
set num_threads=1
save v(o2p) v(o2n) v(sp) v(sn) v(xservo.x)

* null and loop gain in each mode
foreach mode 1 0
  alterparam fastmode = $mode
  reset
  op
  let null_uv = (v(o2p) - v(o2n)) * 1e6
  if $mode = 1
    let null_fast_uv = null_uv
    print null_fast_uv
  else
    let null_normal_uv = null_uv
    let x_null = v(xservo.x)
    print null_normal_uv
  end
  ac dec 40 0.1 10meg
  let loop = -(v(o2p) - v(o2n)) / (v(sp) - v(sn))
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
let null_shift_uv = op2.null_normal_uv - op1.null_fast_uv
let phase_margin_deg = min(ac1.margin_fast_deg, ac2.margin_normal_deg)
print null_shift_uv phase_margin_deg

* Current into x that does not scale with the OTA: x is held at its normal-mode null by vhold
* and the servo's inputs are shorted, so the OTA's output is zero and vhold carries the rest.
alter vhold dc = op2.x_null
alter rhold = 1m
alter rshort = 1m
op
let leak_pa = i(vhold) * 1e12
let held_uv = (v(xservo.x) - op2.x_null) * 1e6
print leak_pa held_uv
.endc
.end
