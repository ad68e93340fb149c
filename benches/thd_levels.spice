palmic-preamp thd at the rated levels: code 31 at 1.5 mV rms, code 15 at 15 mV rms and code 0 at 35 mV rms, 1 kHz from the electret
.include harness.spice
.param vdd=1.8 level=1.5m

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

* each case sets its code and level and resets the circuit
.control
set num_threads=1
* no plain Newton attempt (it fails at every operating point here) and KLU, as in the gain bench
option noopiter klu
save v(out) v(vdd)
foreach code 31 15 0
  alterparam code = $code
  if $code = 31
    alterparam level = 1.5m
  end
  if $code = 15
    alterparam level = 15m
  end
  if $code = 0
    alterparam level = 35m
  end
  reset
  * 4 us steps, 250 a period: against 1 us steps THD moved by at most 0.0005 % (ngspice runs of the decks of revision ebd1567: thd at tt and ff,
  * thd_levels at tt and ss up to 1.9 %), and the run is about 2.4 times shorter
  tran 1u 7m 0 4u
  meas tran out_min min v(out) from=2m to=7m
  meas tran out_max max v(out) from=2m to=7m
  linearize v(out)
  wrdata thd_code{$code}.txt v(out)
end
let tone_hz = 1000
print tone_hz
.endc
.end
