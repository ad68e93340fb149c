* palmic-preamp Verilog-A model with the wake sequencer's pins: circuit shared by the transient and settled runs
.include ../benches/drivers.spice
.param code=31
.param tone=2k amp={0.5m*sqrt(2)}

vsup vdd 0 {vdd}
ndut vdd 0 in_mic in_pzo out sel range g3 g2 g1 g0 pd fast preamp
.model preamp palmic_preamp_model

* R_G and 5 pF of load, ideal since the bench carries no kit models
rload out 0 50k
cload out 0 5p

* 2 kHz tone at the electret input; the piezo input idles on its own capsule
vemf emf 0 dc 0 sin(0 {amp} {tone} 0 0 0) ac 1
xmic emf in_mic 0 electret
xpzo 0 in_pzo 0 piezo
vsel lsel 0 0
xdsel lsel sel driver

* clock edges rise on multiples of 10 us; the sequencer's outputs drive pd and fast through their drivers
vclk lclk 0 pulse(0 {vdd} 10u 10n 10n 4.99u 10u)
xdclk lclk clk driver
xdrst lrst rst_n driver
xden len en driver
xdpd lpd pd driver
xdfast lfast fast driver
