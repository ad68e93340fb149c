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
C {iopin.sym} -400 -420 0 0 {name=p_t3c lab=t3c}
C {iopin.sym} -400 -400 0 0 {name=p_t3a lab=t3a}
C {iopin.sym} -420 -400 0 0 {name=p_t3b lab=t3b}
C {iopin.sym} -420 -420 0 0 {name=p_t3d lab=t3d}
C {opin.sym} -400 -360 0 0 {name=p_out lab=out}
C {iopin.sym} -400 -340 0 0 {name=p_rep lab=rep}
T {large base pair on t3c, codes 8 to 15: 0.020 to 0.033 uA/sq over the fine code, on the plateau} -60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M1c W=180 L=1.5 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=drain_n}
C {lab_pin.sym} 20 210 0 1 {name=l2 lab=t3c}
C {lab_pin.sym} -20 240 0 0 {name=l3 lab=o2p}
C {lab_pin.sym} 20 240 0 1 {name=l4 lab=t3c}
T {270 um2, short L for gate load} -60 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 240 0 0 {name=M2c W=180 L=1.5 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 270 0 1 {name=l5 lab=drain_p}
C {lab_pin.sym} 280 210 0 1 {name=l6 lab=t3c}
C {lab_pin.sym} 240 240 0 0 {name=l7 lab=o2n}
C {lab_pin.sym} 280 240 0 1 {name=l8 lab=t3c}
T {as M1c} 200 285 0 0 0.2 0.2 {}
T {small base pair on t3a, codes 0 to 7: 1/4 of the large pair at 1/4 of its tail, so the same density} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M1a W=45 L=1.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l9 lab=drain_n}
C {lab_pin.sym} 20 670 0 1 {name=l10 lab=t3a}
C {lab_pin.sym} -20 700 0 0 {name=l11 lab=o2p}
C {lab_pin.sym} 20 700 0 1 {name=l12 lab=t3a}
T {1/4 of M1c} -60 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 700 0 0 {name=M2a W=45 L=1.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 730 0 1 {name=l13 lab=drain_p}
C {lab_pin.sym} 280 670 0 1 {name=l14 lab=t3a}
C {lab_pin.sym} 240 700 0 0 {name=l15 lab=o2n}
C {lab_pin.sym} 280 700 0 1 {name=l16 lab=t3a}
T {1/4 of M2c} 200 745 0 0 0.2 0.2 {}
T {cascodes, nfet mirror and b3} -60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1160 0 0 {name=M3 W=180 L=1.5 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l17 lab=mirror}
C {lab_pin.sym} 20 1130 0 1 {name=l18 lab=drain_n}
C {lab_pin.sym} -20 1160 0 0 {name=l19 lab=b3}
C {lab_pin.sym} 20 1160 0 1 {name=l20 lab=drain_n}
T {shared by both pairs, same density as the pair} -60 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1160 0 0 {name=M4 W=180 L=1.5 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1190 0 1 {name=l21 lab=out}
C {lab_pin.sym} 280 1130 0 1 {name=l22 lab=drain_p}
C {lab_pin.sym} 240 1160 0 0 {name=l23 lab=b3}
C {lab_pin.sym} 280 1160 0 1 {name=l24 lab=drain_p}
T {shared by both pairs, same density as the pair} 200 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 1500 0 0 {name=Rr1 W=1.41 L=215.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1470 0 1 {name=lr1 lab=b3}
C {lab_pin.sym} 780 1530 0 1 {name=lr2 lab=vss}
C {lab_pin.sym} 760 1500 0 0 {name=lrb1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1500 0 0 {name=Rr2 W=1.41 L=215.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1470 0 1 {name=lr3 lab=rep_2}
C {lab_pin.sym} 900 1530 0 1 {name=lr4 lab=b3}
C {lab_pin.sym} 880 1500 0 0 {name=lrb2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 1500 0 0 {name=Rr3 W=1.41 L=215.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 1470 0 1 {name=lr5 lab=rep_3}
C {lab_pin.sym} 1020 1530 0 1 {name=lr6 lab=rep_2}
C {lab_pin.sym} 1000 1500 0 0 {name=lrb3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 1500 0 0 {name=Rr4 W=1.41 L=215.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 1470 0 1 {name=lr7 lab=rep_4}
C {lab_pin.sym} 1140 1530 0 1 {name=lr8 lab=rep_3}
C {lab_pin.sym} 1120 1500 0 0 {name=lrb4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 1500 0 0 {name=Rr5 W=1.41 L=215.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1470 0 1 {name=lr9 lab=rep_5}
C {lab_pin.sym} 1260 1530 0 1 {name=lr10 lab=rep_4}
C {lab_pin.sym} 1240 1500 0 0 {name=lrb5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1380 1500 0 0 {name=Rr6 W=1.41 L=215.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1380 1470 0 1 {name=lr11 lab=rep}
C {lab_pin.sym} 1380 1530 0 1 {name=lr12 lab=rep_5}
C {lab_pin.sym} 1360 1500 0 0 {name=lrb6 lab=vss}
T {replica of out's level: six master units enter rep and flow through six segments of R_G's size, so rep = io R_G; the cascode bias b3 taps one segment, near 0.094 V} 720 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1160 0 0 {name=C3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1130 0 1 {name=l31 lab=b3}
C {lab_pin.sym} 1040 1190 0 1 {name=l32 lab=vss}
T {b3 decoupling, 2 pF} 980 1205 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1160 0 0 {name=C1 m=1 value=50f}
C {lab_pin.sym} 1300 1130 0 1 {name=l33 lab=t3c}
C {lab_pin.sym} 1300 1190 0 1 {name=l34 lab=vss}
T {wire load estimate} 1240 1205 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 1160 0 0 {name=C4 m=1 value=30f}
C {lab_pin.sym} 1560 1130 0 1 {name=l35 lab=t3a}
C {lab_pin.sym} 1560 1190 0 1 {name=l36 lab=vss}
T {wire load estimate} 1500 1205 0 0 0.2 0.2 {}
C {devices/capa.sym} 1820 1160 0 0 {name=C2 m=1 value=100f}
C {lab_pin.sym} 1820 1130 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1820 1190 0 1 {name=l38 lab=vss}
T {wire load estimate} 1760 1205 0 0 0.2 0.2 {}
T {self-cascoded nfet mirror: the n side's current is turned round into out, so A3 = I_t3 R_G / (2 n U_T) and out's level is io R_G at every code} -60 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1520 0 0 {name=M5 W=32 L=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=ln1_2973 lab=vss}
C {lab_pin.sym} 20 1490 0 1 {name=ln2_5728 lab=mx}
C {lab_pin.sym} -20 1520 0 0 {name=ln3_7997 lab=mirror}
C {lab_pin.sym} 20 1520 0 1 {name=ln4_3773 lab=vss}
T {mirror diode, 256 um2, L = 8 for matching and output resistance; V_DSsat 0.11 V at code 31 at ss} -60 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1520 0 0 {name=M5c W=256 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1550 0 1 {name=ln5_6332 lab=mx}
C {lab_pin.sym} 280 1490 0 1 {name=ln6_5033 lab=mirror}
C {lab_pin.sym} 240 1520 0 0 {name=ln7_6563 lab=mirror}
C {lab_pin.sym} 280 1520 0 1 {name=ln8_8538 lab=vss}
T {top of the diode, W/L 32x M5, as M6c so both composites match} 200 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1520 0 0 {name=M6 W=32 L=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1550 0 1 {name=ln9_1063 lab=vss}
C {lab_pin.sym} 540 1490 0 1 {name=ln10_1636 lab=ox}
C {lab_pin.sym} 500 1520 0 0 {name=ln11_2049 lab=mirror}
C {lab_pin.sym} 540 1520 0 1 {name=ln12_3807 lab=vss}
T {as M5} 460 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1520 0 0 {name=M6c W=256 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1550 0 1 {name=ln13_1248 lab=ox}
C {lab_pin.sym} 800 1490 0 1 {name=ln14_675 lab=out}
C {lab_pin.sym} 760 1520 0 0 {name=ln15_2744 lab=mirror}
C {lab_pin.sym} 800 1520 0 1 {name=ln16_9293 lab=vss}
T {as M5c: output resistance for low second harmonic} 720 1565 0 0 0.2 0.2 {}
T {one pair per tail group, each at the group's units per um: every group runs at the same density, so the group steps are unit ratios and only the fine bits move the density} -60 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=M1b W=45 L=1.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=ln1_9618 lab=drain_n}
C {lab_pin.sym} 20 1890 0 1 {name=ln2_8319 lab=t3b}
C {lab_pin.sym} -20 1920 0 0 {name=ln3_197 lab=o2p}
C {lab_pin.sym} 20 1920 0 1 {name=ln4_5252 lab=t3b}
T {small x2 pair, as M1a, on t3b (codes 4 to 7)} -60 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1920 0 0 {name=M2b W=45 L=1.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1950 0 1 {name=ln5_8923 lab=drain_p}
C {lab_pin.sym} 280 1890 0 1 {name=ln6_3992 lab=t3b}
C {lab_pin.sym} 240 1920 0 0 {name=ln7_4725 lab=o2n}
C {lab_pin.sym} 280 1920 0 1 {name=ln8_878 lab=t3b}
T {as M1b} 200 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1920 0 0 {name=M1d W=180 L=1.5 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1950 0 1 {name=ln9_5526 lab=drain_n}
C {lab_pin.sym} 540 1890 0 1 {name=ln10_7389 lab=t3d}
C {lab_pin.sym} 500 1920 0 0 {name=ln11_9458 lab=o2p}
C {lab_pin.sym} 540 1920 0 1 {name=ln12_7481 lab=t3d}
T {large x2 pair, as M1c, on t3d (codes 12 to 15)} 460 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1920 0 0 {name=M2d W=180 L=1.5 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1950 0 1 {name=ln13_8657 lab=drain_p}
C {lab_pin.sym} 800 1890 0 1 {name=ln14_8084 lab=t3d}
C {lab_pin.sym} 760 1920 0 0 {name=ln15_9847 lab=o2n}
C {lab_pin.sym} 800 1920 0 1 {name=ln16_6786 lab=t3d}
T {as M1d} 720 1965 0 0 0.2 0.2 {}
C {capa.sym} 1040 1920 0 0 {name=C5 m=1 value=30f}
C {lab_pin.sym} 1040 1890 0 1 {name=ln17_167 lab=t3b}
C {lab_pin.sym} 1040 1950 0 1 {name=ln18_5923 lab=vss}
T {wire load estimate} 980 1965 0 0 0.2 0.2 {}
C {capa.sym} 1300 1920 0 0 {name=C6 m=1 value=50f}
C {lab_pin.sym} 1300 1890 0 1 {name=ln19_3564 lab=t3d}
C {lab_pin.sym} 1300 1950 0 1 {name=ln20_2526 lab=vss}
T {wire load estimate} 1240 1965 0 0 0.2 0.2 {}
