* palmic-preamp model fit: input_stage loaded by gm_stage2, its gain per input, pole, noise and linear range
.include reference.spice

vemf_mic emf_mic 0 dc 0 ac 1 sin(0 {35m*sqrt(2)} 1k 0 0 0)
vemf_pzo emf_pzo 0 dc 0 ac 0
xmic emf_mic in_mic 0 electret_quiet
xpzo emf_pzo in_pzo 0 piezo

xin vdd_block 0 in_mic in_pzo t1m t1p fast sel o1p o1n input_stage
cw6 o1p 0 40f
cw7 o1n 0 40f

* the load: stage 2 on its own outputs
xs2 vdd 0 o1p o1n t2 t2b c2p c2n k2 o2p o2n gm_stage2
cw8 o2p 0 60f
cw9 o2n 0 60f

* outputs of the DAC that no block here uses, near their levels in the chain
vt3a t3a 0 1.3
vt3b t3b 0 1.3
vt3c t3c 0 1.3
vt3d t3d 0 1.3
vb3 b3 0 0.1
vis is 0 {vdd-1}
vio io 0 0.55

.control
set num_threads=1
op
let supply = v(vdd)
set high = "$&supply"

* code 31: level, current, gain from 1 kHz up, then the piezo
let level = (v(o1p) + v(o1n)) / 2
let drawn = -i(vblock)
echo "o1_cm = $&level"
echo "stage1_supply = $&drawn"
ac dec 10 1k 10meg
let stage1 = v(o1p) - v(o1n)
wrdata stage1_mic.txt v(in_mic) stage1
alter vlsel dc = op1.supply
alter vemf_mic ac = 0
alter vemf_pzo ac = 1
ac lin 1 1k 1k
let stage1 = v(o1p) - v(o1n)
wrdata stage1_pzo.txt v(in_pzo) stage1
alter vlsel dc = 0
alter vemf_mic ac = 1
alter vemf_pzo ac = 0

noise v(o1p, o1n) vemf_mic dec 10 100 10k
setplot previous
wrdata stage1_noise.txt inoise_spectrum
setplot op1

* 35 mV rms at code 0, as the chain's distortion row has it
alter vlg0 dc = 0
alter vlg1 dc = 0
alter vlg2 dc = 0
alter vlg3 dc = 0
alter vlrange dc = 0
save v(in_mic) v(in_pzo) v(o1p) v(o1n) v(vdd) vblock#branch
* 4 us steps, as the thd decks: the linear ranges fitted from these tones moved by under 0.1 % at tt (model bench, 1 us
* steps in the run of ebd1567 against 4 us steps)
tran 1u 5m 0 4u
linearize v(in_mic) v(o1p) v(o1n)
let stage1 = v(o1p) - v(o1n)
wrdata stage1_tone.txt v(in_mic) stage1

* Standby, pd and fast high as the sequencer leaves them, from a transient because the
* operating point in power-down does not always converge.
alter @vlpd[pwl] = [ 0 0 5u 0 5.01u $high ]
alter @vlfast[pwl] = [ 0 0 5u 0 5.01u $high ]
tran 1u 100u 0 1u
meas tran stage1_idle avg i(vblock) from=60u to=100u
let drawn = -stage1_idle
echo "stage1_standby = $&drawn"
.endc
