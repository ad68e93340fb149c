* palmic_preamp top level

.subckt palmic_preamp vdd vss in_mic in_pzo out sel range g3 g2 g1 g0 pd fast
xbias vdd vss pd ib bias_ref
* io feeds out directly: out sits at io R_G at every code
xdac vdd vss pd fast sel range g3 g2 g1 g0 ib t1m t1p t2 t2b t2b c2p c2n t3a t3b t3c t3d is k2 rep out gain_dac
xin vdd vss in_mic in_pzo t1m t1p fast sel o1p o1n input_stage
xs2 vdd vss o1p o1n t2 t2b c2p c2n k2 o2p o2n gm_stage2
xs3 vdd vss o2p o2n t3a t3b t3c t3d rep out gm_stage3
* the servo holds out at rep, the replica of io R_G, and injects into stage 2's outputs
xservo vdd vss pd fast o2p o2n is out rep g3 g2 servo

* routing between blocks, estimated
cw1 ib vss 20f
cw2 t1m vss 30f
cw3 t1p vss 30f
cw4 t2 vss 30f
cw4b t2b vss 20f
cw5a t3a vss 10f
cw5b t3b vss 10f
cw5c t3c vss 30f
cw5d t3d vss 30f
cw6 o1p vss 40f
cw7 o1n vss 40f
cw8 o2p vss 60f
cw9 o2n vss 60f
cw10 rep vss 30f
.ends
