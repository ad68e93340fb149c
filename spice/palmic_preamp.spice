* palmic_preamp top level

.subckt palmic_preamp vdd vss in_mic in_pzo out sel range g3 g2 g1 g0 pd fast
xbias vdd vss pd ib bias_ref
xdac vdd vss pd fast sel range g3 g2 g1 g0 ib t1m t1p t2 t2b c2p c2n t3 t3b is k2 b3 gain_dac
xin vdd vss in_mic in_pzo t1m t1p fast sel o1p o1n input_stage
xs2 vdd vss o1p o1n t2 t2b c2p c2n k2 o2p o2n gm_stage2
xs3 vdd vss o2p o2n t3 t3b b3 out gm_stage3
xservo vdd vss pd fast o2p o2n is servo

* routing between blocks, estimated
cw1 ib vss 20f
cw2 t1m vss 30f
cw3 t1p vss 30f
cw4 t2 vss 30f
cw4b t2b vss 10f
cw5 t3 vss 30f
cw5b t3b vss 10f
cw6 o1p vss 40f
cw7 o1n vss 40f
cw8 o2p vss 60f
cw9 o2n vss 60f
.ends
