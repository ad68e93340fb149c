palmic-preamp thd at the rated levels: code 31 at 1.5 mV rms, code 15 at 15 mV rms and code 0 at 35 mV rms, 1 kHz from the electret
.include harness.spice
.param vdd=1.8 level=1.5m
.options reltol=1e-4 vntol=1e-7 abstol=1e-13

vlsel lsel 0 0
xdsel lsel sel driver
vlpd lpd 0 0
xdpd lpd pd driver
vlfast lfast 0 0
xdfast lfast fast driver

vemf emf 0 dc 0 sin(0 {level*sqrt(2)} 1k 0 0 0)
xmic emf in_mic 0 electret
vemf_pzo emf_pzo 0 0
xpzo emf_pzo in_pzo 0 piezo

* each case resets the circuit and then sets its code on the drivers
.control
set num_threads=1
save v(out) v(vdd)
let cases = vector(3)
let codes = cases
let levels = cases
let codes[0] = 31
let levels[0] = 1.5m
let codes[1] = 15
let levels[1] = 15m
let codes[2] = 0
let levels[2] = 35m
foreach case 0 1 2
  let level = levels[$case]
  alterparam level = $&level
  reset
  op
  let code = codes[$case]
  let supply = v(vdd)
  alter vlg0 dc = (code - 2 * floor(code / 2)) * supply
  alter vlg1 dc = (floor(code / 2) - 2 * floor(code / 4)) * supply
  alter vlg2 dc = (floor(code / 4) - 2 * floor(code / 8)) * supply
  alter vlg3 dc = (floor(code / 8) - 2 * floor(code / 16)) * supply
  alter vlrange dc = floor(code / 16) * supply
  tran 1u 7m 0 1u
  meas tran out_min min v(out) from=2m to=7m
  meas tran out_max max v(out) from=2m to=7m
  linearize v(out)
  wrdata thd_{$case}.txt v(out)
end
let tone_hz = 1000
print tone_hz
.endc
.end
