* palmic-preamp model fit: gm_stage2 and the servo loaded by gm_stage3, gain per range, pole, servo corners, noise, linear range
* o1_cm (stage 1's output level) and tone_peak (its differential tone) are given by the model bench
.include reference.spice

* differential drive at stage 1's output level
vdrive drive 0 dc 0 ac 1 sin(0 {tone_peak} 1k 0 0 0)
vcm cm 0 {o1_cm}
edp o1p cm drive 0 0.5
edn o1n cm drive 0 -0.5

xs2 vdd_block 0 o1p o1n t2 t2b c2p c2n k2 o2p o2n gm_stage2
* the servo senses stage 3's output against rep, as in the chain
xservo vdd_block 0 pd fast o2p o2n is io rep g3 g2 servo
cw8 o2p 0 60f
cw9 o2n 0 60f

* servo stimulus into stage 2's outputs, off until altered
iinjp 0 o2p dc 0 ac 0
iinjn o2n 0 dc 0 ac 0

* the load: stage 3 with io into R_G
xs3 vdd 0 o2p o2n t3a t3b t3c t3d rep io gm_stage3
xload io 0 load

* outputs of the DAC that no block here uses, near their levels in the chain
vt1m t1m 0 1.0
vt1p t1p 0 1.0

.control
set num_threads=1
op
let supply = v(vdd)
set high = "$&supply"

* range 1 at code 31
let level = (v(o2p) + v(o2n)) / 2
let drawn = -i(vblock)
echo "o2_cm = $&level"
echo "stage2_supply = $&drawn"
ac dec 10 1k 10meg
let stage2 = v(o2p) - v(o2n)
wrdata stage2_range1.txt v(drive) stage2
noise v(o2p, o2n) vdrive dec 10 100 10k
setplot previous
wrdata stage2_noise.txt inoise_spectrum
setplot op1

* servo corners from a current into stage 2's outputs, normal then fast-settle
alter vdrive ac = 0
alter iinjp ac = 0.5n
alter iinjn ac = 0.5n
foreach mode 0 1
  alter vlfast dc = $mode * op1.supply
  ac dec 20 0.3 1meg
  let stage2 = v(o2p) - v(o2n)
  wrdata servo_{$mode}.txt stage2
end
alter vlfast dc = 0
alter iinjp ac = 0
alter iinjn ac = 0
alter vdrive ac = 1

* range 0 at code 0, its gain and then the tone
alter vlg0 dc = 0
alter vlg1 dc = 0
alter vlg2 dc = 0
alter vlg3 dc = 0
alter vlrange dc = 0
ac lin 1 1k 1k
let stage2 = v(o2p) - v(o2n)
wrdata stage2_range0.txt v(drive) stage2
save v(drive) v(o2p) v(o2n) v(vdd) vblock#branch
* 4 us steps, as the thd decks: the linear ranges fitted from these tones moved by under 0.1 % at tt (model bench, 1 us
* steps in the run of ebd1567 against 4 us steps)
tran 1u 5m 0 4u
linearize v(drive) v(o2p) v(o2n)
let stage2 = v(o2p) - v(o2n)
wrdata stage2_tone.txt v(drive) stage2

* Standby, pd and fast high as the sequencer leaves them, from a transient because the
* operating point in power-down does not always converge.
alter @vlpd[pwl] = [ 0 0 5u 0 5.01u $high ]
alter @vlfast[pwl] = [ 0 0 5u 0 5.01u $high ]
tran 1u 100u 0 1u
meas tran stage2_idle avg i(vblock) from=60u to=100u
let drawn = -stage2_idle
echo "stage2_standby = $&drawn"
.endc
