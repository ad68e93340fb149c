* palmic-preamp wake: circuit shared by the transient and the settled runs
.include harness.spice
.param code=31
.param tone=2k amp={0.5m*sqrt(2)} settled_sel=0

* tone on both inputs; its zero crossings fall at the end of fast-settle, rising then falling
vemf emf 0 dc 0 sin(0 {amp} {tone} 0 0 0) ac 1
xmic emf in_mic 0 electret
xpzo emf in_pzo 0 piezo

* select: electret for wakes 1 and 2, piezo for 3 and 4; the settled runs pick theirs by settled_sel
vsched lsched 0 pwl(0 0 3500u 0 3500.01u {vdd})
voffset lsel lsched {vdd*settled_sel}
xdsel lsel sel driver

* reset for the sequencer; each run has its own clock and enable
vrst lrst 0 pwl(0 0 3u 0 3.01u {vdd})
xdclk lclk clk driver
xdrst lrst rst_n driver
xden len en driver

* pd and fast reach the pins through kit cells; force holds them for the operating points
vforce force 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vpdforce pdforce 0 {vdd}
vfastforce fastforce 0 {vdd}
xmuxpd pdseq pdforce force 0 0 vdd vdd pdmux sky130_fd_sc_hd__mux2_1
xmuxfast fastseq fastforce force 0 0 vdd vdd fastmux sky130_fd_sc_hd__mux2_1
xbufpd pdmux 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbuffast fastmux 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2
xbufready readyseq 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2
cready ready 0 5f
