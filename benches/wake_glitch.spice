* palmic-preamp wake with a 5 us drop of enable after ready, the sequencer in Icarus by d_cosim
.include wake_circuit.spice

* one wake, then enable drops for 5 us between clock edges; the second wake is measured
ven len 0 pwl(0 0 225u 0 225.01u {vdd} 800.5u {vdd} 800.51u 0 805.5u 0 805.51u {vdd})
* the clock runs throughout, rising on multiples of 10 us
vclk lclk 0 pulse(0 {vdd} 10u 10n 10n 4.99u 10u)

.include wake_sequencer.spice

* The first step must end inside d_cosim's 1 ns output delay, or the sequencer's reset values,
* which Icarus gives at time zero, reach pd and fast late with a negative-delay warning. The first
* step is a hundredth of tstep, so tstep is 10 ns and the data are written unlinearized.
.control
set num_threads=1
set numdgt=12
save v(out) v(in_mic) v(in_pzo) v(en) v(pd) v(fast) v(ready)
tran 10n 2250u 0 2u
meas tran en1 when v(en)=0.9 rise=1
meas tran en2 when v(en)=0.9 rise=2
meas tran fast_fall1 when v(fast)=0.9 fall=1
meas tran fast_fall2 when v(fast)=0.9 fall=2
meas tran pd_glitch when v(pd)=0.9 rise=1
wrdata wake.txt v(out) v(in_mic) v(in_pzo)
.endc
