* palmic-preamp package between the board and the die, for the crosstalk benches

* Assumed values, since the project has no pad frame. 30 fF between the two input pins, 0.5 pF on
* a plain analog pad (no ESD structure, as none is claimed), and 3 mm of 25 um gold wire for the
* vss bond (0.15 Ohm, 3 nH). The same bond on vdd moved neither crosstalk figure, so vdd is taken
* straight from the board. pkg=0 leaves the bare die with its vss on the board's ground.
.param pkg=1
.param pin_to_pin=30f pad_cap=0.5p bond_res=0.15 bond_ind=3n

* ports: die vss and the input pins (board ground is node 0)
.subckt package vss in_mic in_pzo
cpins in_mic in_pzo {pkg*pin_to_pin}
xpadmic in_mic vss pad
xpadpzo in_pzo vss pad

* vss bond
* ngspice takes no zero resistor, so the bare die keeps 1 nOhm, far below anything the benches resolve
rbond vss wire {max(pkg*bond_res, 1n)}
lbond wire 0 {pkg*bond_ind}
.ends

.subckt pad pin vss
cpad pin vss {pkg*pad_cap}
.ends
