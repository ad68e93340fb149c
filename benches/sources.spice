* Bench source and load models for palmic-preamp

* electret capsule: 2.2 kOhm output, 1 uF coupling, 50 pA of leakage through the capacitor
.subckt electret emf pin vss
rsrc emf mid 2.2k
ccpl mid pin 1u
ileak mid pin 50p
.ends

* the same with a noiseless source impedance, for the noise rows
.subckt electret_quiet emf pin vss
rsrc emf mid 2.2k noisy=0
ccpl mid pin 1u
ileak mid pin 50p
.ends

* piezo contact pickup
.subckt piezo emf pin vss
csrc emf pin 4.7n
.ends

* output load: R_G on res_high_po (230.3 Ohm/um plus 279 Ohm of heads at W = 1.41) and 5 pF MIM
.subckt load out vss
xrg out vss vss sky130_fd_pr__res_high_po W=1.41 L=215.9
xcl out vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
.ends

* logic driver: 1 kOhm source resistance; the edges are the driving source's (10 ns)
.subckt driver level pin
rdrv level pin 1k
.ends
