v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -460 0 0 {name=p_o2p lab=o2p}
C {ipin.sym} -400 -440 0 0 {name=p_o2n lab=o2n}
C {iopin.sym} -400 -420 0 0 {name=p_t3 lab=t3}
C {iopin.sym} -400 -400 0 0 {name=p_t3b lab=t3b}
C {iopin.sym} -400 -380 0 0 {name=p_b3 lab=b3}
C {opin.sym} -400 -360 0 0 {name=p_out lab=out}
T {large pair, codes 8 to 15: 0.02 to 0.07 uA/sq, around the reference core density} -60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M1 W=360 L=1.5 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=drain_n}
C {lab_pin.sym} 20 210 0 1 {name=l2 lab=t3}
C {lab_pin.sym} -20 240 0 0 {name=l3 lab=o2p}
C {lab_pin.sym} 20 240 0 1 {name=l4 lab=t3}
T {540 um2, short L for gate load} -60 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 240 0 0 {name=M2 W=360 L=1.5 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 270 0 1 {name=l5 lab=drain_p}
C {lab_pin.sym} 280 210 0 1 {name=l6 lab=t3}
C {lab_pin.sym} 240 240 0 0 {name=l7 lab=o2n}
C {lab_pin.sym} 280 240 0 1 {name=l8 lab=t3}
T {as M1} 200 285 0 0 0.2 0.2 {}
T {small pair, codes 0 to 7: 1/4 of the large one at 1/4 of its tail, so codes 0 to 7 span the same densities as codes 8 to 15} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M1b W=90 L=1.5 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l9 lab=drain_n}
C {lab_pin.sym} 20 670 0 1 {name=l10 lab=t3b}
C {lab_pin.sym} -20 700 0 0 {name=l11 lab=o2p}
C {lab_pin.sym} 20 700 0 1 {name=l12 lab=t3b}
T {1/4 of M1} -60 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 700 0 0 {name=M2b W=90 L=1.5 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 730 0 1 {name=l13 lab=drain_p}
C {lab_pin.sym} 280 670 0 1 {name=l14 lab=t3b}
C {lab_pin.sym} 240 700 0 0 {name=l15 lab=o2n}
C {lab_pin.sym} 280 700 0 1 {name=l16 lab=t3b}
T {1/4 of M2} 200 745 0 0 0.2 0.2 {}
T {cascodes and loads} -60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1160 0 0 {name=M3 W=375 L=1.5 nf=25 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l17 lab=dummy}
C {lab_pin.sym} 20 1130 0 1 {name=l18 lab=drain_n}
C {lab_pin.sym} -20 1160 0 0 {name=l19 lab=b3}
C {lab_pin.sym} 20 1160 0 1 {name=l20 lab=drain_n}
T {shared by both pairs, well at source} -60 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1160 0 0 {name=M4 W=375 L=1.5 nf=25 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1190 0 1 {name=l21 lab=out}
C {lab_pin.sym} 280 1130 0 1 {name=l22 lab=drain_p}
C {lab_pin.sym} 240 1160 0 0 {name=l23 lab=b3}
C {lab_pin.sym} 280 1160 0 1 {name=l24 lab=drain_p}
T {shared by both pairs, well at source} 200 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1160 0 0 {name=R1 W=5.73 L=876 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1130 0 1 {name=l25 lab=dummy}
C {lab_pin.sym} 520 1190 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 500 1160 0 0 {name=l27 lab=vss}
T {50k, same drain level as out} 460 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 1160 0 0 {name=R2 W=0.35 L=189.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1130 0 1 {name=l28 lab=b3}
C {lab_pin.sym} 780 1190 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 760 1160 0 0 {name=l30 lab=vss}
T {190k at 1 uA, keeps the cascode saturated at ff 70C} 720 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1160 0 0 {name=C3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1130 0 1 {name=l31 lab=b3}
C {lab_pin.sym} 1040 1190 0 1 {name=l32 lab=vss}
T {b3 decoupling, 2 pF} 980 1205 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1160 0 0 {name=C1 m=1 value=50f}
C {lab_pin.sym} 1300 1130 0 1 {name=l33 lab=t3}
C {lab_pin.sym} 1300 1190 0 1 {name=l34 lab=vss}
T {wire load estimate} 1240 1205 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 1160 0 0 {name=C4 m=1 value=30f}
C {lab_pin.sym} 1560 1130 0 1 {name=l35 lab=t3b}
C {lab_pin.sym} 1560 1190 0 1 {name=l36 lab=vss}
T {wire load estimate} 1500 1205 0 0 0.2 0.2 {}
C {devices/capa.sym} 1820 1160 0 0 {name=C2 m=1 value=100f}
C {lab_pin.sym} 1820 1130 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1820 1190 0 1 {name=l38 lab=vss}
T {wire load estimate} 1760 1205 0 0 0.2 0.2 {}
