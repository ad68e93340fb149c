* palmic-preamp model fit: gm_stage3 with io into R_G, its transconductance at the even fine codes, pole, output ceiling and tone
* o2_cm (stage 2's output level) and tone_peak (its differential tone at code 0) are given by the model bench
.include reference.spice

vdrive drive 0 dc 0 ac 1 sin(0 {tone_peak} 1k 0 0 0)
vcm cm 0 {o2_cm}
edp o2p cm drive 0 0.5
edn o2n cm drive 0 -0.5

xs3 vdd_block 0 o2p o2n t3a t3b t3c t3d rep out gm_stage3

* io joins out as at the top level; the sensing source carries the stage's and io's current into R_G
vjoin io out 0
vsense out sense 0
xload sense 0 load

* out is held through rhold for the ceiling sweep only; at 1 TOhm it leaves the load alone
vhold hold 0 dc 0
vheld hold held 0
rhold held out 1e12

* outputs of the DAC that no block here uses, near their levels in range 1
vt1m t1m 0 1.0
vt1p t1p 0 1.0
vt2 t2 0 1.27
vt2b t2b 0 1.27
vc2p c2p 0 0.34
vc2n c2n 0 0.34
vk2 k2 0 0.66
vis is 0 {vdd-1}

* KLU is faster here, and the deck has no noise analysis, which KLU would break
.options klu

.control
set num_threads=1
save v(drive) v(out) v(rep) v(vdd) v(t3c) vsense#branch vblock#branch
let supply = @vsup[dc]
set high = "$&supply"

* The even fine codes only; the odd ones are left for the model to predict. Each ac runs its own
* operating point, so only code 14 takes one more, for the supply current.
foreach code 0 2 4 6 8 10 12 14
  alter vlg0 dc = 0
  alter vlg1 dc = (floor($code / 2) - 2 * floor($code / 4)) * const.supply
  alter vlg2 dc = (floor($code / 4) - 2 * floor($code / 8)) * const.supply
  alter vlg3 dc = floor($code / 8) * const.supply
  if $code = 14
    op
    let level = v(out)
    let replica = v(rep)
    echo "rep_dc = $&replica"
    let top = v(t3c) + 0.1
    let drawn = -i(vblock)
    echo "out_dc_$code = $&level"
    set bottom = "$&level"
    set top = "$&top"
    echo "stage3_supply_$code = $&drawn"
    ac dec 10 1k 10meg
  else
    ac lin 1 1k 1k
  end
  let current = i(vsense)
  wrdata stage3_{$code}.txt v(drive) current
end

* Ceiling at code 14 with the pair balanced: out is held and swept from its level to 0.1 V above
* the tail node, past the point where the p side's cascode and pair leave saturation, and the
* stage's own current (without io) is written against it. Higher up the pair conducts backwards
* and the sweep's points stop converging from one another.
alter rhold 1
save v(out) i(vsense) i(vjoin) i(vheld)
dc vhold $bottom $top 10m
let stage = i(vsense) - i(vjoin) - i(vheld)
wrdata stage3_ceiling.txt v(out) stage
alter rhold 1e12
save v(drive) v(out) v(vdd) vsense#branch vblock#branch

* code 0 with stage 2's tone at 35 mV rms from the electret
alter vlg1 dc = 0
alter vlg2 dc = 0
alter vlg3 dc = 0
* 4 us steps, as the thd decks: the linear ranges fitted from these tones moved by under 0.1 % at tt (model bench, 1 us
* steps in the run of ebd1567 against 4 us steps)
tran 1u 5m 0 4u
linearize v(drive) vsense#branch
let current = i(vsense)
wrdata stage3_tone.txt v(drive) current

* Standby, pd and fast high as the sequencer leaves them, from a transient because the
* operating point in power-down does not always converge. gm_stage3 has no vdd pin in use (its
* tails come from the DAC and its loads go to vss), so vblock carries nothing in standby; the
* DAC's floating tails cost about 15 Newton iterations a time step here (8,000 steps in 100 us),
* so this window is 10 us, 20 us after pd, and not 40 us as in the other blocks.
alter @vlpd[pwl] = [ 0 0 5u 0 5.01u $high ]
alter @vlfast[pwl] = [ 0 0 5u 0 5.01u $high ]
tran 1u 35u 0 1u
meas tran stage3_idle avg i(vblock) from=25u to=35u
let drawn = -stage3_idle
echo "stage3_standby = $&drawn"
.endc
