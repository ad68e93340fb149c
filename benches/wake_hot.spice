* palmic-preamp wake on the electret input: the first two wakes of wake_tran.spice, the sequencer in Icarus by d_cosim
.include wake_circuit.spice

* two wakes: fast falls at a rising, then a falling zero crossing of the tone
ven len 0 pwl(0 0 225u 0 225.01u {vdd} 1650u {vdd} 1650.01u 0 1975u 0 1975.01u {vdd})

* the clock (vclk on lclk) comes from palmic.wakebench, in bursts around each enable as for wake_tran.spice

.include wake_sequencer.spice

* tran 10n for d_cosim's first step, as in wake_tran.spice
.control
set num_threads=1
set numdgt=12
save v(out) v(in_mic) v(in_pzo) v(en) v(pd) v(fast) v(ready)
tran 10n 3400u 0 2u
meas tran en1 when v(en)=0.9 rise=1
meas tran en2 when v(en)=0.9 rise=2
meas tran fast_fall1 when v(fast)=0.9 fall=1
meas tran fast_fall2 when v(fast)=0.9 fall=2
wrdata wake.txt v(out) v(in_mic) v(in_pzo)
.endc
