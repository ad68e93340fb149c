v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=o2p}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=o2n}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=t3}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=b3}
C {opin.sym} -400 -280 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=375.0 L=1.5 nf=25 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=drain_n}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=o2p}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=t3}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=t3}
T {0.06 uA/sq at 15 uA, 560 um2, short L for gate load} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M2 W=375.0 L=1.5 nf=25 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l5 lab=drain_p}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=o2n}
C {lab_pin.sym} 320 -230 0 1 {name=l7 lab=t3}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=t3}
T {0.06 uA/sq at 15 uA, 560 um2, short L for gate load} 340 -160 0 0 0.2 0.2 {}
C {capa.sym} 550 -200 0 0 {name=C1 m=1 value=50f}
C {lab_pin.sym} 550 -230 0 1 {name=l9 lab=t3}
C {lab_pin.sym} 550 -170 0 1 {name=l10 lab=vss}
T {wire load estimate} 590 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 W=375.0 L=1.5 nf=25 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=dummy}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=b3}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=drain_n}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=drain_n}
T {as the pair, well at source} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M4 W=375.0 L=1.5 nf=25 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=out}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=b3}
C {lab_pin.sym} 320 -30 0 1 {name=l17 lab=drain_p}
C {lab_pin.sym} 320 0 0 1 {name=l18 lab=drain_p}
T {as the pair, well at source} 340 40 0 0 0.2 0.2 {}
C {capa.sym} 550 0 0 0 {name=C2 m=1 value=100f}
C {lab_pin.sym} 550 -30 0 1 {name=l19 lab=out}
C {lab_pin.sym} 550 30 0 1 {name=l20 lab=vss}
T {wire load estimate} 590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R1 W=5.73 L=876 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 1 {name=l21 lab=dummy}
C {lab_pin.sym} 0 280 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l23 lab=vss}
T {50k, same drain level as out} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=R2 W=0.35 L=189.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 220 0 1 {name=l24 lab=b3}
C {lab_pin.sym} 300 280 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 280 250 0 0 {name=l26 lab=vss}
T {190k at 1 uA, keeps the cascode saturated at ff 70C} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 250 0 0 {name=C3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 220 0 1 {name=l27 lab=b3}
C {lab_pin.sym} 550 280 0 1 {name=l28 lab=vss}
T {b3 decoupling, 2 pF} 590 290 0 0 0.2 0.2 {}
