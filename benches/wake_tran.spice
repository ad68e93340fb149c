* palmic-preamp wake: transient from standby, the sequencer in Icarus by d_cosim
.include wake_circuit.spice

* four wakes: fast falls at a rising, then a falling zero crossing of the tone, on each input
ven len 0 pwl(0 0 225u 0 225.01u {vdd} 1650u {vdd} 1650.01u 0
+ 1975u 0 1975.01u {vdd} 3400u {vdd} 3400.01u 0
+ 3725u 0 3725.01u {vdd} 5150u {vdd} 5150.01u 0
+ 5475u 0 5475.01u {vdd})

* The 100 kHz clock (vclk on lclk) is written by palmic.wakebench: bursts of 42 ticks from 5 us
* before each enable, rising on multiples of 10 us, as a PWL whose every corner is a time point.

.include wake_sequencer.spice

* The first step must end inside d_cosim's 1 ns output delay, or the sequencer's reset values,
* which Icarus gives at time zero, reach pd and fast late with a negative-delay warning. The first
* step is a hundredth of tstep, so tstep is 10 ns and the data are written unlinearized.
.control
set num_threads=1
set numdgt=12
save v(out) v(in_mic) v(in_pzo) v(en) v(pd) v(fast) v(ready)
tran 10n 6900u 0 2u
meas tran en1 when v(en)=0.9 rise=1
meas tran en2 when v(en)=0.9 rise=2
meas tran en3 when v(en)=0.9 rise=3
meas tran en4 when v(en)=0.9 rise=4
meas tran fast_fall1 when v(fast)=0.9 fall=1
meas tran fast_fall2 when v(fast)=0.9 fall=2
meas tran fast_fall3 when v(fast)=0.9 fall=3
meas tran fast_fall4 when v(fast)=0.9 fall=4
meas tran ready1 when v(ready)=0.9 rise=1
wrdata wake.txt v(out) v(in_mic) v(in_pzo)
.endc
