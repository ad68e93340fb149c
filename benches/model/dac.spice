* palmic-preamp model fit: gain_dac with bias_ref alone, stage 3 tails, io and supply current at every code, io's headroom
.include reference.spice

* every output held near its level in the chain
vt1m t1m 0 1.0
vt1p t1p 0 1.0
vt2 t2 0 1.27
vt2b t2b 0 1.27
vc2p c2p 0 0.34
vc2n c2n 0 0.34
vk2 k2 0 0.66
vrep rep 0 0.56
vis is 0 {vdd-1}
vt3a t3a 0 1.3
vt3b t3b 0 1.3
vt3c t3c 0 1.3
vt3d t3d 0 1.3
vio io 0 0.55

* KLU is faster here, and the deck has no noise analysis, which KLU would break
.options klu

.control
set num_threads=1
let supply = @vsup[dc]
set high = "$&supply"

* range 1 at every stage 3 code; the supply current leaves out the tails the blocks sink
alter vlrange dc = const.supply
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vlg0 dc = ($code - 2 * floor($code / 2)) * const.supply
  alter vlg1 dc = (floor($code / 2) - 2 * floor($code / 4)) * const.supply
  alter vlg2 dc = (floor($code / 4) - 2 * floor($code / 8)) * const.supply
  alter vlg3 dc = floor($code / 8) * const.supply
  op
  let tail = i(vt3a) + i(vt3b) + i(vt3c) + i(vt3d)
  let level = i(vio)
  let drawn = -i(vsup)
  echo "tail3_$code = $&tail"
  echo "io_$code = $&level"
  echo "dac_supply_$code = $&drawn"
end

* io's headroom at code 15: io held by a source swept over the top 0.4 V below vdd
echo "dac_vdd = $high"
let bottom = supply - 0.4
set bottom = "$&bottom"
dc vio $bottom $high 10m
wrdata dac_io.txt i(vio)

* Standby, pd and fast high as the sequencer leaves them, from a transient because the
* operating point in power-down does not always converge.
alter @vlpd[pwl] = [ 0 0 5u 0 5.01u $high ]
alter @vlfast[pwl] = [ 0 0 5u 0 5.01u $high ]
tran 1u 100u 0 1u
meas tran dac_idle avg i(vsup) from=60u to=100u
let drawn = -dac_idle
echo "dac_standby = $&drawn"
.endc
