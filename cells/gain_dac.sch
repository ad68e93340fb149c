v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p_pd lab=pd}
C {ipin.sym} -400 -540 0 0 {name=p_fast lab=fast}
C {ipin.sym} -400 -520 0 0 {name=p_sel lab=sel}
C {ipin.sym} -400 -500 0 0 {name=p_range lab=range}
C {ipin.sym} -400 -480 0 0 {name=p_g3 lab=g3}
C {ipin.sym} -400 -460 0 0 {name=p_g2 lab=g2}
C {ipin.sym} -400 -440 0 0 {name=p_g1 lab=g1}
C {ipin.sym} -400 -420 0 0 {name=p_g0 lab=g0}
C {ipin.sym} -400 -400 0 0 {name=p_ib lab=ib}
C {opin.sym} -400 -380 0 0 {name=p_t1m lab=t1m}
C {opin.sym} -400 -360 0 0 {name=p_t1p lab=t1p}
C {opin.sym} -400 -340 0 0 {name=p_t2 lab=t2}
C {opin.sym} -420 -340 0 0 {name=p_t2b lab=t2b}
C {opin.sym} -400 -320 0 0 {name=p_c2p lab=c2p}
C {opin.sym} -400 -300 0 0 {name=p_c2n lab=c2n}
C {opin.sym} -400 -280 0 0 {name=p_t3 lab=t3}
C {opin.sym} -400 -260 0 0 {name=p_is lab=is}
C {opin.sym} -400 -240 0 0 {name=p_k2 lab=k2}
C {opin.sym} -400 -220 0 0 {name=p_b3 lab=b3}
T {input buffers and decode} -60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M102 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pd_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {pin buffer, L = 0.5 for leakage} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=M103 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=pd_b}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {logic, L = 0.5 for leakage} 200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M104 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=pd_t}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=pd_b}
C {lab_pin.sym} 540 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {logic, L = 0.5 for leakage} 460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M105 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=pd_t}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=pd_b}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {logic, L = 0.5 for leakage} 720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M106 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=fast_b}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=fast}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {logic, L = 0.5 for leakage} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M107 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=fast_b}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=fast}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {logic, L = 0.5 for leakage} 1240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M108 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l25 lab=fast_t}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=fast_b}
C {lab_pin.sym} 1580 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdd}
T {logic, L = 0.5 for leakage} 1500 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=M109 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=fast_t}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=fast_b}
C {lab_pin.sym} 1840 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
T {logic, L = 0.5 for leakage} 1760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M110 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l33 lab=sel_b}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=sel}
C {lab_pin.sym} 20 190 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=vdd}
T {logic, L = 0.5 for leakage} -60 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=M111 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l37 lab=sel_b}
C {lab_pin.sym} 240 220 0 0 {name=l38 lab=sel}
C {lab_pin.sym} 280 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l40 lab=vss}
T {logic, L = 0.5 for leakage} 200 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=M112 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 250 0 1 {name=l41 lab=sel_t}
C {lab_pin.sym} 500 220 0 0 {name=l42 lab=sel_b}
C {lab_pin.sym} 540 190 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 540 220 0 1 {name=l44 lab=vdd}
T {logic, L = 0.5 for leakage} 460 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 220 0 0 {name=M113 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l45 lab=sel_t}
C {lab_pin.sym} 760 220 0 0 {name=l46 lab=sel_b}
C {lab_pin.sym} 800 250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 800 220 0 1 {name=l48 lab=vss}
T {logic, L = 0.5 for leakage} 720 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=M114 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 250 0 1 {name=l49 lab=range_b}
C {lab_pin.sym} 1020 220 0 0 {name=l50 lab=range}
C {lab_pin.sym} 1060 190 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 220 0 1 {name=l52 lab=vdd}
T {logic, L = 0.5 for leakage} 980 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=M115 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l53 lab=range_b}
C {lab_pin.sym} 1280 220 0 0 {name=l54 lab=range}
C {lab_pin.sym} 1320 250 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1320 220 0 1 {name=l56 lab=vss}
T {logic, L = 0.5 for leakage} 1240 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 220 0 0 {name=M116 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 250 0 1 {name=l57 lab=range_t}
C {lab_pin.sym} 1540 220 0 0 {name=l58 lab=range_b}
C {lab_pin.sym} 1580 190 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1580 220 0 1 {name=l60 lab=vdd}
T {logic, L = 0.5 for leakage} 1500 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 220 0 0 {name=M117 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 190 0 1 {name=l61 lab=range_t}
C {lab_pin.sym} 1800 220 0 0 {name=l62 lab=range_b}
C {lab_pin.sym} 1840 250 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1840 220 0 1 {name=l64 lab=vss}
T {logic, L = 0.5 for leakage} 1760 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M118 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l65 lab=g3_b}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=g3}
C {lab_pin.sym} 20 410 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l68 lab=vdd}
T {logic, L = 0.5 for leakage} -60 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=M119 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l69 lab=g3_b}
C {lab_pin.sym} 240 440 0 0 {name=l70 lab=g3}
C {lab_pin.sym} 280 470 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 280 440 0 1 {name=l72 lab=vss}
T {logic, L = 0.5 for leakage} 200 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=M120 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=l73 lab=g3_t}
C {lab_pin.sym} 500 440 0 0 {name=l74 lab=g3_b}
C {lab_pin.sym} 540 410 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 540 440 0 1 {name=l76 lab=vdd}
T {logic, L = 0.5 for leakage} 460 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=M121 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l77 lab=g3_t}
C {lab_pin.sym} 760 440 0 0 {name=l78 lab=g3_b}
C {lab_pin.sym} 800 470 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l80 lab=vss}
T {logic, L = 0.5 for leakage} 720 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 440 0 0 {name=M122 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 470 0 1 {name=l81 lab=g2_b}
C {lab_pin.sym} 1020 440 0 0 {name=l82 lab=g2}
C {lab_pin.sym} 1060 410 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1060 440 0 1 {name=l84 lab=vdd}
T {logic, L = 0.5 for leakage} 980 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=M123 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l85 lab=g2_b}
C {lab_pin.sym} 1280 440 0 0 {name=l86 lab=g2}
C {lab_pin.sym} 1320 470 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1320 440 0 1 {name=l88 lab=vss}
T {logic, L = 0.5 for leakage} 1240 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 440 0 0 {name=M124 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 470 0 1 {name=l89 lab=g2_t}
C {lab_pin.sym} 1540 440 0 0 {name=l90 lab=g2_b}
C {lab_pin.sym} 1580 410 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1580 440 0 1 {name=l92 lab=vdd}
T {logic, L = 0.5 for leakage} 1500 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 440 0 0 {name=M125 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 410 0 1 {name=l93 lab=g2_t}
C {lab_pin.sym} 1800 440 0 0 {name=l94 lab=g2_b}
C {lab_pin.sym} 1840 470 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1840 440 0 1 {name=l96 lab=vss}
T {logic, L = 0.5 for leakage} 1760 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M126 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l97 lab=g1_b}
C {lab_pin.sym} -20 660 0 0 {name=l98 lab=g1}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l100 lab=vdd}
T {logic, L = 0.5 for leakage} -60 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=M127 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l101 lab=g1_b}
C {lab_pin.sym} 240 660 0 0 {name=l102 lab=g1}
C {lab_pin.sym} 280 690 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 280 660 0 1 {name=l104 lab=vss}
T {logic, L = 0.5 for leakage} 200 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 660 0 0 {name=M128 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l105 lab=g1_t}
C {lab_pin.sym} 500 660 0 0 {name=l106 lab=g1_b}
C {lab_pin.sym} 540 630 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 540 660 0 1 {name=l108 lab=vdd}
T {logic, L = 0.5 for leakage} 460 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=M129 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l109 lab=g1_t}
C {lab_pin.sym} 760 660 0 0 {name=l110 lab=g1_b}
C {lab_pin.sym} 800 690 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 800 660 0 1 {name=l112 lab=vss}
T {logic, L = 0.5 for leakage} 720 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 660 0 0 {name=M130 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l113 lab=g0_b}
C {lab_pin.sym} 1020 660 0 0 {name=l114 lab=g0}
C {lab_pin.sym} 1060 630 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1060 660 0 1 {name=l116 lab=vdd}
T {logic, L = 0.5 for leakage} 980 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=M131 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l117 lab=g0_b}
C {lab_pin.sym} 1280 660 0 0 {name=l118 lab=g0}
C {lab_pin.sym} 1320 690 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1320 660 0 1 {name=l120 lab=vss}
T {logic, L = 0.5 for leakage} 1240 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 660 0 0 {name=M132 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l121 lab=g0_t}
C {lab_pin.sym} 1540 660 0 0 {name=l122 lab=g0_b}
C {lab_pin.sym} 1580 630 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1580 660 0 1 {name=l124 lab=vdd}
T {logic, L = 0.5 for leakage} 1500 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 660 0 0 {name=M133 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 630 0 1 {name=l125 lab=g0_t}
C {lab_pin.sym} 1800 660 0 0 {name=l126 lab=g0_b}
C {lab_pin.sym} 1840 690 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1840 660 0 1 {name=l128 lab=vss}
T {logic, L = 0.5 for leakage} 1760 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M134_0 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l129 lab=en_t1m_0}
C {lab_pin.sym} -20 880 0 0 {name=l130 lab=sel_t}
C {lab_pin.sym} 20 850 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l132 lab=vdd}
T {sel = 0 picks t1m} -60 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 880 0 0 {name=M134_1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 910 0 1 {name=l133 lab=en_t1m}
C {lab_pin.sym} 240 880 0 0 {name=l134 lab=pd_t}
C {lab_pin.sym} 280 850 0 1 {name=l135 lab=en_t1m_0}
C {lab_pin.sym} 280 880 0 1 {name=l136 lab=vdd}
T {logic, L = 0.5 for leakage} 200 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=M135_0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l137 lab=en_t1m}
C {lab_pin.sym} 500 880 0 0 {name=l138 lab=sel_t}
C {lab_pin.sym} 540 910 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 540 880 0 1 {name=l140 lab=vss}
T {logic, L = 0.5 for leakage} 460 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 880 0 0 {name=M135_1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 850 0 1 {name=l141 lab=en_t1m}
C {lab_pin.sym} 760 880 0 0 {name=l142 lab=pd_t}
C {lab_pin.sym} 800 910 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 800 880 0 1 {name=l144 lab=vss}
T {logic, L = 0.5 for leakage} 720 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 880 0 0 {name=M136_0 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 910 0 1 {name=l145 lab=en_t1p_0}
C {lab_pin.sym} 1020 880 0 0 {name=l146 lab=sel_b}
C {lab_pin.sym} 1060 850 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1060 880 0 1 {name=l148 lab=vdd}
T {logic, L = 0.5 for leakage} 980 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 880 0 0 {name=M136_1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 910 0 1 {name=l149 lab=en_t1p}
C {lab_pin.sym} 1280 880 0 0 {name=l150 lab=pd_t}
C {lab_pin.sym} 1320 850 0 1 {name=l151 lab=en_t1p_0}
C {lab_pin.sym} 1320 880 0 1 {name=l152 lab=vdd}
T {logic, L = 0.5 for leakage} 1240 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 880 0 0 {name=M137_0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=l153 lab=en_t1p}
C {lab_pin.sym} 1540 880 0 0 {name=l154 lab=sel_b}
C {lab_pin.sym} 1580 910 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1580 880 0 1 {name=l156 lab=vss}
T {logic, L = 0.5 for leakage} 1500 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 880 0 0 {name=M137_1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 850 0 1 {name=l157 lab=en_t1p}
C {lab_pin.sym} 1800 880 0 0 {name=l158 lab=pd_t}
C {lab_pin.sym} 1840 910 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1840 880 0 1 {name=l160 lab=vss}
T {logic, L = 0.5 for leakage} 1760 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M138_0 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l161 lab=en_t2_0}
C {lab_pin.sym} -20 1100 0 0 {name=l162 lab=range_b}
C {lab_pin.sym} 20 1070 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l164 lab=vdd}
T {range = 1 selects the t2 pair} -60 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1100 0 0 {name=M138_1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1130 0 1 {name=l165 lab=en_t2}
C {lab_pin.sym} 240 1100 0 0 {name=l166 lab=pd_t}
C {lab_pin.sym} 280 1070 0 1 {name=l167 lab=en_t2_0}
C {lab_pin.sym} 280 1100 0 1 {name=l168 lab=vdd}
T {logic, L = 0.5 for leakage} 200 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=M139_0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l169 lab=en_t2}
C {lab_pin.sym} 500 1100 0 0 {name=l170 lab=range_b}
C {lab_pin.sym} 540 1130 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 540 1100 0 1 {name=l172 lab=vss}
T {logic, L = 0.5 for leakage} 460 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1100 0 0 {name=M139_1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 1 {name=l173 lab=en_t2}
C {lab_pin.sym} 760 1100 0 0 {name=l174 lab=pd_t}
C {lab_pin.sym} 800 1130 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 800 1100 0 1 {name=l176 lab=vss}
T {logic, L = 0.5 for leakage} 720 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1100 0 0 {name=M140_0 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 1 {name=l177 lab=en_c2_0}
C {lab_pin.sym} 1020 1100 0 0 {name=l178 lab=range_t}
C {lab_pin.sym} 1060 1070 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1060 1100 0 1 {name=l180 lab=vdd}
T {range = 0 complement} 980 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1100 0 0 {name=M140_1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1130 0 1 {name=l181 lab=en_c2}
C {lab_pin.sym} 1280 1100 0 0 {name=l182 lab=pd_t}
C {lab_pin.sym} 1320 1070 0 1 {name=l183 lab=en_c2_0}
C {lab_pin.sym} 1320 1100 0 1 {name=l184 lab=vdd}
T {logic, L = 0.5 for leakage} 1240 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1100 0 0 {name=M141_0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 1 {name=l185 lab=en_c2}
C {lab_pin.sym} 1540 1100 0 0 {name=l186 lab=range_t}
C {lab_pin.sym} 1580 1130 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1580 1100 0 1 {name=l188 lab=vss}
T {logic, L = 0.5 for leakage} 1500 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1100 0 0 {name=M141_1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 1 {name=l189 lab=en_c2}
C {lab_pin.sym} 1800 1100 0 0 {name=l190 lab=pd_t}
C {lab_pin.sym} 1840 1130 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1840 1100 0 1 {name=l192 lab=vss}
T {logic, L = 0.5 for leakage} 1760 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M142_0 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l193 lab=coarse_none_0}
C {lab_pin.sym} -20 1320 0 0 {name=l194 lab=g2_t}
C {lab_pin.sym} 20 1290 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1320 0 1 {name=l196 lab=vdd}
T {logic, L = 0.5 for leakage} -60 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1320 0 0 {name=M142_1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1350 0 1 {name=l197 lab=coarse_none}
C {lab_pin.sym} 240 1320 0 0 {name=l198 lab=g3_t}
C {lab_pin.sym} 280 1290 0 1 {name=l199 lab=coarse_none_0}
C {lab_pin.sym} 280 1320 0 1 {name=l200 lab=vdd}
T {logic, L = 0.5 for leakage} 200 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1320 0 0 {name=M143_0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1290 0 1 {name=l201 lab=coarse_none}
C {lab_pin.sym} 500 1320 0 0 {name=l202 lab=g2_t}
C {lab_pin.sym} 540 1350 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 540 1320 0 1 {name=l204 lab=vss}
T {logic, L = 0.5 for leakage} 460 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1320 0 0 {name=M143_1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1290 0 1 {name=l205 lab=coarse_none}
C {lab_pin.sym} 760 1320 0 0 {name=l206 lab=g3_t}
C {lab_pin.sym} 800 1350 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 800 1320 0 1 {name=l208 lab=vss}
T {logic, L = 0.5 for leakage} 720 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1320 0 0 {name=M144_0 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1350 0 1 {name=l209 lab=en_s1_0}
C {lab_pin.sym} 1020 1320 0 0 {name=l210 lab=coarse_none}
C {lab_pin.sym} 1060 1290 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1060 1320 0 1 {name=l212 lab=vdd}
T {coarse x2 from g2 or g3} 980 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1320 0 0 {name=M144_1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1350 0 1 {name=l213 lab=en_s1}
C {lab_pin.sym} 1280 1320 0 0 {name=l214 lab=pd_t}
C {lab_pin.sym} 1320 1290 0 1 {name=l215 lab=en_s1_0}
C {lab_pin.sym} 1320 1320 0 1 {name=l216 lab=vdd}
T {logic, L = 0.5 for leakage} 1240 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1320 0 0 {name=M145_0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 1 {name=l217 lab=en_s1}
C {lab_pin.sym} 1540 1320 0 0 {name=l218 lab=coarse_none}
C {lab_pin.sym} 1580 1350 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1580 1320 0 1 {name=l220 lab=vss}
T {logic, L = 0.5 for leakage} 1500 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1320 0 0 {name=M145_1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1290 0 1 {name=l221 lab=en_s1}
C {lab_pin.sym} 1800 1320 0 0 {name=l222 lab=pd_t}
C {lab_pin.sym} 1840 1350 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1840 1320 0 1 {name=l224 lab=vss}
T {logic, L = 0.5 for leakage} 1760 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=M146_0 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l225 lab=en_s2_0}
C {lab_pin.sym} -20 1540 0 0 {name=l226 lab=g3_b}
C {lab_pin.sym} 20 1510 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 20 1540 0 1 {name=l228 lab=vdd}
T {logic, L = 0.5 for leakage} -60 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1540 0 0 {name=M146_1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l229 lab=en_s2}
C {lab_pin.sym} 240 1540 0 0 {name=l230 lab=pd_t}
C {lab_pin.sym} 280 1510 0 1 {name=l231 lab=en_s2_0}
C {lab_pin.sym} 280 1540 0 1 {name=l232 lab=vdd}
T {logic, L = 0.5 for leakage} 200 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1540 0 0 {name=M147_0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1510 0 1 {name=l233 lab=en_s2}
C {lab_pin.sym} 500 1540 0 0 {name=l234 lab=g3_b}
C {lab_pin.sym} 540 1570 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 540 1540 0 1 {name=l236 lab=vss}
T {logic, L = 0.5 for leakage} 460 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1540 0 0 {name=M147_1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1510 0 1 {name=l237 lab=en_s2}
C {lab_pin.sym} 760 1540 0 0 {name=l238 lab=pd_t}
C {lab_pin.sym} 800 1570 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 800 1540 0 1 {name=l240 lab=vss}
T {logic, L = 0.5 for leakage} 720 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1540 0 0 {name=M148_0 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l241 lab=en_s3_0}
C {lab_pin.sym} 1020 1540 0 0 {name=l242 lab=g2_b}
C {lab_pin.sym} 1060 1510 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 1060 1540 0 1 {name=l244 lab=vdd}
T {logic, L = 0.5 for leakage} 980 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1540 0 0 {name=M148_1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l245 lab=en_s3_1}
C {lab_pin.sym} 1280 1540 0 0 {name=l246 lab=g3_b}
C {lab_pin.sym} 1320 1510 0 1 {name=l247 lab=en_s3_0}
C {lab_pin.sym} 1320 1540 0 1 {name=l248 lab=vdd}
T {logic, L = 0.5 for leakage} 1240 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1540 0 0 {name=M148_2 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 1 {name=l249 lab=en_s3}
C {lab_pin.sym} 1540 1540 0 0 {name=l250 lab=pd_t}
C {lab_pin.sym} 1580 1510 0 1 {name=l251 lab=en_s3_1}
C {lab_pin.sym} 1580 1540 0 1 {name=l252 lab=vdd}
T {logic, L = 0.5 for leakage} 1500 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1540 0 0 {name=M149_0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1510 0 1 {name=l253 lab=en_s3}
C {lab_pin.sym} 1800 1540 0 0 {name=l254 lab=g2_b}
C {lab_pin.sym} 1840 1570 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1840 1540 0 1 {name=l256 lab=vss}
T {logic, L = 0.5 for leakage} 1760 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M149_1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l257 lab=en_s3}
C {lab_pin.sym} -20 1760 0 0 {name=l258 lab=g3_b}
C {lab_pin.sym} 20 1790 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l260 lab=vss}
T {logic, L = 0.5 for leakage} -60 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1760 0 0 {name=M149_2 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1730 0 1 {name=l261 lab=en_s3}
C {lab_pin.sym} 240 1760 0 0 {name=l262 lab=pd_t}
C {lab_pin.sym} 280 1790 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 280 1760 0 1 {name=l264 lab=vss}
T {logic, L = 0.5 for leakage} 200 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1760 0 0 {name=M150_0 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1790 0 1 {name=l265 lab=fine_a_b_0}
C {lab_pin.sym} 500 1760 0 0 {name=l266 lab=g0_t}
C {lab_pin.sym} 540 1730 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 540 1760 0 1 {name=l268 lab=vdd}
T {fine thermometer} 460 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1760 0 0 {name=M150_1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1790 0 1 {name=l269 lab=fine_a_b}
C {lab_pin.sym} 760 1760 0 0 {name=l270 lab=g1_t}
C {lab_pin.sym} 800 1730 0 1 {name=l271 lab=fine_a_b_0}
C {lab_pin.sym} 800 1760 0 1 {name=l272 lab=vdd}
T {logic, L = 0.5 for leakage} 720 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1760 0 0 {name=M151_0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 1 {name=l273 lab=fine_a_b}
C {lab_pin.sym} 1020 1760 0 0 {name=l274 lab=g0_t}
C {lab_pin.sym} 1060 1790 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1060 1760 0 1 {name=l276 lab=vss}
T {logic, L = 0.5 for leakage} 980 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1760 0 0 {name=M151_1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1730 0 1 {name=l277 lab=fine_a_b}
C {lab_pin.sym} 1280 1760 0 0 {name=l278 lab=g1_t}
C {lab_pin.sym} 1320 1790 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1320 1760 0 1 {name=l280 lab=vss}
T {logic, L = 0.5 for leakage} 1240 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1760 0 0 {name=M152 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1790 0 1 {name=l281 lab=fine_a}
C {lab_pin.sym} 1540 1760 0 0 {name=l282 lab=fine_a_b}
C {lab_pin.sym} 1580 1730 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1580 1760 0 1 {name=l284 lab=vdd}
T {logic, L = 0.5 for leakage} 1500 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1760 0 0 {name=M153 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1730 0 1 {name=l285 lab=fine_a}
C {lab_pin.sym} 1800 1760 0 0 {name=l286 lab=fine_a_b}
C {lab_pin.sym} 1840 1790 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1840 1760 0 1 {name=l288 lab=vss}
T {logic, L = 0.5 for leakage} 1760 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=M154_0 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l289 lab=fine_c_b}
C {lab_pin.sym} -20 1980 0 0 {name=l290 lab=g0_t}
C {lab_pin.sym} 20 1950 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 20 1980 0 1 {name=l292 lab=vdd}
T {logic, L = 0.5 for leakage} -60 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1980 0 0 {name=M154_1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2010 0 1 {name=l293 lab=fine_c_b}
C {lab_pin.sym} 240 1980 0 0 {name=l294 lab=g1_t}
C {lab_pin.sym} 280 1950 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 280 1980 0 1 {name=l296 lab=vdd}
T {logic, L = 0.5 for leakage} 200 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1980 0 0 {name=M155_0 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1950 0 1 {name=l297 lab=fine_c_b_0}
C {lab_pin.sym} 500 1980 0 0 {name=l298 lab=g0_t}
C {lab_pin.sym} 540 2010 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 540 1980 0 1 {name=l300 lab=vss}
T {logic, L = 0.5 for leakage} 460 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1980 0 0 {name=M155_1 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1950 0 1 {name=l301 lab=fine_c_b}
C {lab_pin.sym} 760 1980 0 0 {name=l302 lab=g1_t}
C {lab_pin.sym} 800 2010 0 1 {name=l303 lab=fine_c_b_0}
C {lab_pin.sym} 800 1980 0 1 {name=l304 lab=vss}
T {logic, L = 0.5 for leakage} 720 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1980 0 0 {name=M156 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2010 0 1 {name=l305 lab=fine_c}
C {lab_pin.sym} 1020 1980 0 0 {name=l306 lab=fine_c_b}
C {lab_pin.sym} 1060 1950 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 1060 1980 0 1 {name=l308 lab=vdd}
T {logic, L = 0.5 for leakage} 980 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1980 0 0 {name=M157 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1950 0 1 {name=l309 lab=fine_c}
C {lab_pin.sym} 1280 1980 0 0 {name=l310 lab=fine_c_b}
C {lab_pin.sym} 1320 2010 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1320 1980 0 1 {name=l312 lab=vss}
T {logic, L = 0.5 for leakage} 1240 2025 0 0 0.2 0.2 {}
T {input diode and NMOS copies, unit 0.0625 uA} -60 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=M1[7:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l313 lab=ib}
C {lab_pin.sym} -20 2500 0 0 {name=l314 lab=ib}
C {lab_pin.sym} 20 2530 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 20 2500 0 1 {name=l316 lab=vss}
T {ib diode, 8 units} -60 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2500 0 0 {name=M2 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2470 0 1 {name=l317 lab=ib}
C {lab_pin.sym} 240 2500 0 0 {name=l318 lab=pd_t}
C {lab_pin.sym} 280 2530 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 280 2500 0 1 {name=l320 lab=vss}
T {off clamp} 200 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2500 0 0 {name=M3[19:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2470 0 1 {name=l321 lab=pm}
C {lab_pin.sym} 500 2500 0 0 {name=l322 lab=ib}
C {lab_pin.sym} 540 2530 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 540 2500 0 1 {name=l324 lab=vss}
T {1.25 uA into the master PMOS diode} 460 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2500 0 0 {name=M4[15:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2470 0 1 {name=l325 lab=is}
C {lab_pin.sym} 760 2500 0 0 {name=l326 lab=ib}
C {lab_pin.sym} 800 2530 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 800 2500 0 1 {name=l328 lab=vss}
T {is, 1 uA} 720 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2500 0 0 {name=M5[31:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2470 0 1 {name=l329 lab=pt3}
C {lab_pin.sym} 1020 2500 0 0 {name=l330 lab=ib}
C {lab_pin.sym} 1060 2530 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 1060 2500 0 1 {name=l332 lab=vss}
T {fine base, 32 units} 980 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2500 0 0 {name=M6[5:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2470 0 1 {name=l333 lab=pt3}
C {lab_pin.sym} 1280 2500 0 0 {name=l334 lab=fine_ga}
C {lab_pin.sym} 1320 2530 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1320 2500 0 1 {name=l336 lab=vss}
T {fine a, 38/32} 1240 2545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2720 0 0 {name=M7[6:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2690 0 1 {name=l337 lab=pt3}
C {lab_pin.sym} -20 2720 0 0 {name=l338 lab=fine_gb}
C {lab_pin.sym} 20 2750 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 20 2720 0 1 {name=l340 lab=vss}
T {fine b, 45/32} -60 2765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2720 0 0 {name=M8[8:0] W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2690 0 1 {name=l341 lab=pt3}
C {lab_pin.sym} 240 2720 0 0 {name=l342 lab=fine_gc}
C {lab_pin.sym} 280 2750 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 280 2720 0 1 {name=l344 lab=vss}
T {fine c, 54/32} 200 2765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2720 0 0 {name=M9ga W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2690 0 1 {name=l345 lab=fine_ga}
C {lab_pin.sym} 500 2720 0 0 {name=l346 lab=fine_a}
C {lab_pin.sym} 540 2750 0 1 {name=l347 lab=ib}
C {lab_pin.sym} 540 2720 0 1 {name=l348 lab=vss}
T {gate switch} 460 2765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2720 0 0 {name=M10ga W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2690 0 1 {name=l349 lab=fine_ga}
C {lab_pin.sym} 760 2720 0 0 {name=l350 lab=fine_a_b}
C {lab_pin.sym} 800 2750 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 800 2720 0 1 {name=l352 lab=vss}
T {gate off clamp} 720 2765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2720 0 0 {name=M9gb W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2690 0 1 {name=l353 lab=fine_gb}
C {lab_pin.sym} 1020 2720 0 0 {name=l354 lab=g1_t}
C {lab_pin.sym} 1060 2750 0 1 {name=l355 lab=ib}
C {lab_pin.sym} 1060 2720 0 1 {name=l356 lab=vss}
T {gate switch} 980 2765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2720 0 0 {name=M10gb W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2690 0 1 {name=l357 lab=fine_gb}
C {lab_pin.sym} 1280 2720 0 0 {name=l358 lab=g1_b}
C {lab_pin.sym} 1320 2750 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 1320 2720 0 1 {name=l360 lab=vss}
T {gate off clamp} 1240 2765 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2940 0 0 {name=M9gc W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2910 0 1 {name=l361 lab=fine_gc}
C {lab_pin.sym} -20 2940 0 0 {name=l362 lab=fine_c}
C {lab_pin.sym} 20 2970 0 1 {name=l363 lab=ib}
C {lab_pin.sym} 20 2940 0 1 {name=l364 lab=vss}
T {gate switch} -60 2985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2940 0 0 {name=M10gc W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2910 0 1 {name=l365 lab=fine_gc}
C {lab_pin.sym} 240 2940 0 0 {name=l366 lab=fine_c_b}
C {lab_pin.sym} 280 2970 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 280 2940 0 1 {name=l368 lab=vss}
T {gate off clamp} 200 2985 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 2940 0 0 {name=C10 m=1 value=100f}
C {lab_pin.sym} 520 2910 0 1 {name=l369 lab=ib}
C {lab_pin.sym} 520 2970 0 1 {name=l370 lab=vss}
T {wire load estimate} 460 2985 0 0 0.2 0.2 {}
T {PMOS diodes and gate filters, unit 0.3125 uA at 1 uA/sq} -60 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3460 0 0 {name=M11[3:0] W=1.25 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3490 0 1 {name=l371 lab=pm}
C {lab_pin.sym} -20 3460 0 0 {name=l372 lab=pm}
C {lab_pin.sym} 20 3430 0 1 {name=l373 lab=vdd}
C {lab_pin.sym} 20 3460 0 1 {name=l374 lab=vdd}
T {master diode, 4 units} -60 3505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 3460 0 0 {name=M12[6:0] W=1.25 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 3490 0 1 {name=l375 lab=pt3}
C {lab_pin.sym} 240 3460 0 0 {name=l376 lab=pt3}
C {lab_pin.sym} 280 3430 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} 280 3460 0 1 {name=l378 lab=vdd}
T {stage 3 diode, 7 units} 200 3505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 3460 0 0 {name=R1 W=1.41 L=432 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 3430 0 1 {name=l379 lab=pm}
C {lab_pin.sym} 520 3490 0 1 {name=l380 lab=pmf}
C {lab_pin.sym} 500 3460 0 0 {name=l381 lab=vss}
T {100k, pole near 1.6 kHz} 460 3505 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 3460 0 0 {name=R2 W=1.41 L=216 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 3430 0 1 {name=l382 lab=pt3}
C {lab_pin.sym} 780 3490 0 1 {name=l383 lab=pt3f}
C {lab_pin.sym} 760 3460 0 0 {name=l384 lab=vss}
T {50k, pole near 3 kHz} 720 3505 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 3460 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 3430 0 1 {name=l385 lab=pmf}
C {lab_pin.sym} 1040 3490 0 1 {name=l386 lab=vdd}
T {10 pF} 980 3505 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 3460 0 0 {name=C2 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 3430 0 1 {name=l387 lab=pt3f}
C {lab_pin.sym} 1300 3490 0 1 {name=l388 lab=vdd}
T {10 pF} 1240 3505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3680 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3650 0 1 {name=l389 lab=pm}
C {lab_pin.sym} -20 3680 0 0 {name=l390 lab=fast_t}
C {lab_pin.sym} 20 3710 0 1 {name=l391 lab=pmf}
C {lab_pin.sym} 20 3680 0 1 {name=l392 lab=vss}
T {bypass while fast} -60 3725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 3680 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 3650 0 1 {name=l393 lab=pt3}
C {lab_pin.sym} 240 3680 0 0 {name=l394 lab=fast_t}
C {lab_pin.sym} 280 3710 0 1 {name=l395 lab=pt3f}
C {lab_pin.sym} 280 3680 0 1 {name=l396 lab=vss}
T {minimum size for low charge} 200 3725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3680 0 0 {name=M15_0 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3710 0 1 {name=l397 lab=pm}
C {lab_pin.sym} 500 3680 0 0 {name=l398 lab=pd_b}
C {lab_pin.sym} 540 3650 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 540 3680 0 1 {name=l400 lab=vdd}
T {off clamp} 460 3725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 3680 0 0 {name=M15_1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 3710 0 1 {name=l401 lab=pmf}
C {lab_pin.sym} 760 3680 0 0 {name=l402 lab=pd_b}
C {lab_pin.sym} 800 3650 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 800 3680 0 1 {name=l404 lab=vdd}
T {off clamp} 720 3725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3680 0 0 {name=M15_2 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3710 0 1 {name=l405 lab=pt3}
C {lab_pin.sym} 1020 3680 0 0 {name=l406 lab=pd_b}
C {lab_pin.sym} 1060 3650 0 1 {name=l407 lab=vdd}
C {lab_pin.sym} 1060 3680 0 1 {name=l408 lab=vdd}
T {off clamp} 980 3725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3680 0 0 {name=M15_3 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 3710 0 1 {name=l409 lab=pt3f}
C {lab_pin.sym} 1280 3680 0 0 {name=l410 lab=pd_b}
C {lab_pin.sym} 1320 3650 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 1320 3680 0 1 {name=l412 lab=vdd}
T {off clamp} 1240 3725 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3900 0 0 {name=C11 m=1 value=100f}
C {lab_pin.sym} 0 3870 0 1 {name=l413 lab=pmf}
C {lab_pin.sym} 0 3930 0 1 {name=l414 lab=vdd}
T {wire load estimate} -60 3945 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 3900 0 0 {name=C12 m=1 value=100f}
C {lab_pin.sym} 260 3870 0 1 {name=l415 lab=pt3f}
C {lab_pin.sym} 260 3930 0 1 {name=l416 lab=vdd}
T {wire load estimate} 200 3945 0 0 0.2 0.2 {}
T {PMOS outputs, L = 4 strong inversion, unit 0.3125 uA} -60 4300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4420 0 0 {name=M22[63:0] W=1.25 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4450 0 1 {name=l417 lab=t1m}
C {lab_pin.sym} -20 4420 0 0 {name=l418 lab=gate_t1m}
C {lab_pin.sym} 20 4390 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 20 4420 0 1 {name=l420 lab=vdd}
T {t1m, 64 units, 20 uA} -60 4465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 4420 0 0 {name=M20a W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 4390 0 1 {name=l421 lab=gate_t1m}
C {lab_pin.sym} 240 4420 0 0 {name=l422 lab=en_t1m}
C {lab_pin.sym} 280 4450 0 1 {name=l423 lab=pmf}
C {lab_pin.sym} 280 4420 0 1 {name=l424 lab=vss}
T {gate switch, low leakage} 200 4465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 4420 0 0 {name=M21a W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4450 0 1 {name=l425 lab=gate_t1m}
C {lab_pin.sym} 500 4420 0 0 {name=l426 lab=en_t1m}
C {lab_pin.sym} 540 4390 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 540 4420 0 1 {name=l428 lab=vdd}
T {gate off clamp} 460 4465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 4420 0 0 {name=M23[63:0] W=1.25 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 4450 0 1 {name=l429 lab=t1p}
C {lab_pin.sym} 760 4420 0 0 {name=l430 lab=gate_t1p}
C {lab_pin.sym} 800 4390 0 1 {name=l431 lab=vdd}
C {lab_pin.sym} 800 4420 0 1 {name=l432 lab=vdd}
T {t1p, 64 units, 20 uA} 720 4465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4420 0 0 {name=M20b W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4390 0 1 {name=l433 lab=gate_t1p}
C {lab_pin.sym} 1020 4420 0 0 {name=l434 lab=en_t1p}
C {lab_pin.sym} 1060 4450 0 1 {name=l435 lab=pmf}
C {lab_pin.sym} 1060 4420 0 1 {name=l436 lab=vss}
T {gate switch, low leakage} 980 4465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 4420 0 0 {name=M21b W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 4450 0 1 {name=l437 lab=gate_t1p}
C {lab_pin.sym} 1280 4420 0 0 {name=l438 lab=en_t1p}
C {lab_pin.sym} 1320 4390 0 1 {name=l439 lab=vdd}
C {lab_pin.sym} 1320 4420 0 1 {name=l440 lab=vdd}
T {gate off clamp} 1240 4465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4640 0 0 {name=M24[1:0] W=1.25 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4670 0 1 {name=l441 lab=t2b}
C {lab_pin.sym} -20 4640 0 0 {name=l442 lab=gate_c2}
C {lab_pin.sym} 20 4610 0 1 {name=l443 lab=vdd}
C {lab_pin.sym} 20 4640 0 1 {name=l444 lab=vdd}
T {t2b, range 0 pair tail, 2 units: 1/16 of t2} -60 4685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 4640 0 0 {name=M25[31:0] W=1.25 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 4670 0 1 {name=l445 lab=t2}
C {lab_pin.sym} 240 4640 0 0 {name=l446 lab=gate_t2}
C {lab_pin.sym} 280 4610 0 1 {name=l447 lab=vdd}
C {lab_pin.sym} 280 4640 0 1 {name=l448 lab=vdd}
T {t2, range 1 pair tail, 32 units} 200 4685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4640 0 0 {name=M20c W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4610 0 1 {name=l449 lab=gate_t2}
C {lab_pin.sym} 500 4640 0 0 {name=l450 lab=en_t2}
C {lab_pin.sym} 540 4670 0 1 {name=l451 lab=pmf}
C {lab_pin.sym} 540 4640 0 1 {name=l452 lab=vss}
T {gate switch, low leakage} 460 4685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 4640 0 0 {name=M21c W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 4670 0 1 {name=l453 lab=gate_t2}
C {lab_pin.sym} 760 4640 0 0 {name=l454 lab=en_t2}
C {lab_pin.sym} 800 4610 0 1 {name=l455 lab=vdd}
C {lab_pin.sym} 800 4640 0 1 {name=l456 lab=vdd}
T {gate off clamp} 720 4685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 4640 0 0 {name=M26[14:0] W=1.25 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4670 0 1 {name=l457 lab=c2p}
C {lab_pin.sym} 1020 4640 0 0 {name=l458 lab=gate_c2}
C {lab_pin.sym} 1060 4610 0 1 {name=l459 lab=vdd}
C {lab_pin.sym} 1060 4640 0 1 {name=l460 lab=vdd}
T {c2p, 15 units} 980 4685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 4640 0 0 {name=M27[14:0] W=1.25 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 4670 0 1 {name=l461 lab=c2n}
C {lab_pin.sym} 1280 4640 0 0 {name=l462 lab=gate_c2}
C {lab_pin.sym} 1320 4610 0 1 {name=l463 lab=vdd}
C {lab_pin.sym} 1320 4640 0 1 {name=l464 lab=vdd}
T {c2n, 15 units} 1240 4685 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4860 0 0 {name=M20d W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4830 0 1 {name=l465 lab=gate_c2}
C {lab_pin.sym} -20 4860 0 0 {name=l466 lab=en_c2}
C {lab_pin.sym} 20 4890 0 1 {name=l467 lab=pmf}
C {lab_pin.sym} 20 4860 0 1 {name=l468 lab=vss}
T {gate switch, low leakage} -60 4905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 4860 0 0 {name=M21d W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 4890 0 1 {name=l469 lab=gate_c2}
C {lab_pin.sym} 240 4860 0 0 {name=l470 lab=en_c2}
C {lab_pin.sym} 280 4830 0 1 {name=l471 lab=vdd}
C {lab_pin.sym} 280 4860 0 1 {name=l472 lab=vdd}
T {gate off clamp} 200 4905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 4860 0 0 {name=M28[15:0] W=1.25 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4890 0 1 {name=l473 lab=k2}
C {lab_pin.sym} 500 4860 0 0 {name=l474 lab=pmf}
C {lab_pin.sym} 540 4830 0 1 {name=l475 lab=vdd}
C {lab_pin.sym} 540 4860 0 1 {name=l476 lab=vdd}
T {k2, 16 units, 5 uA} 460 4905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 4860 0 0 {name=M29[2:0] W=1.25 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 4890 0 1 {name=l477 lab=b3}
C {lab_pin.sym} 760 4860 0 0 {name=l478 lab=pmf}
C {lab_pin.sym} 800 4830 0 1 {name=l479 lab=vdd}
C {lab_pin.sym} 800 4860 0 1 {name=l480 lab=vdd}
T {b3, 3 units, 0.94 uA} 720 4905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 4860 0 0 {name=M30[7:0] W=1.25 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4890 0 1 {name=l481 lab=t3}
C {lab_pin.sym} 1020 4860 0 0 {name=l482 lab=pt3f}
C {lab_pin.sym} 1060 4830 0 1 {name=l483 lab=vdd}
C {lab_pin.sym} 1060 4860 0 1 {name=l484 lab=vdd}
T {t3 coarse base, 8 units} 980 4905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 4860 0 0 {name=M31[7:0] W=1.25 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 4890 0 1 {name=l485 lab=t3}
C {lab_pin.sym} 1280 4860 0 0 {name=l486 lab=gate_s1}
C {lab_pin.sym} 1320 4830 0 1 {name=l487 lab=vdd}
C {lab_pin.sym} 1320 4860 0 1 {name=l488 lab=vdd}
T {t3 x2} 1240 4905 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5080 0 0 {name=M20e W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5050 0 1 {name=l489 lab=gate_s1}
C {lab_pin.sym} -20 5080 0 0 {name=l490 lab=en_s1}
C {lab_pin.sym} 20 5110 0 1 {name=l491 lab=pt3f}
C {lab_pin.sym} 20 5080 0 1 {name=l492 lab=vss}
T {gate switch, low leakage} -60 5125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 5080 0 0 {name=M21e W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 5110 0 1 {name=l493 lab=gate_s1}
C {lab_pin.sym} 240 5080 0 0 {name=l494 lab=en_s1}
C {lab_pin.sym} 280 5050 0 1 {name=l495 lab=vdd}
C {lab_pin.sym} 280 5080 0 1 {name=l496 lab=vdd}
T {gate off clamp} 200 5125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 5080 0 0 {name=M32[16:0] W=1.25 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 5110 0 1 {name=l497 lab=t3}
C {lab_pin.sym} 500 5080 0 0 {name=l498 lab=gate_s2}
C {lab_pin.sym} 540 5050 0 1 {name=l499 lab=vdd}
C {lab_pin.sym} 540 5080 0 1 {name=l500 lab=vdd}
T {t3 x4: 17 units, 33/8 = +12.3 dB against stage 3 compression} 460 5125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 5080 0 0 {name=M20f W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 5050 0 1 {name=l501 lab=gate_s2}
C {lab_pin.sym} 760 5080 0 0 {name=l502 lab=en_s2}
C {lab_pin.sym} 800 5110 0 1 {name=l503 lab=pt3f}
C {lab_pin.sym} 800 5080 0 1 {name=l504 lab=vss}
T {gate switch, low leakage} 720 5125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 5080 0 0 {name=M21f W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 5110 0 1 {name=l505 lab=gate_s2}
C {lab_pin.sym} 1020 5080 0 0 {name=l506 lab=en_s2}
C {lab_pin.sym} 1060 5050 0 1 {name=l507 lab=vdd}
C {lab_pin.sym} 1060 5080 0 1 {name=l508 lab=vdd}
T {gate off clamp} 980 5125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 5080 0 0 {name=M33[33:0] W=1.25 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 5110 0 1 {name=l509 lab=t3}
C {lab_pin.sym} 1280 5080 0 0 {name=l510 lab=gate_s3}
C {lab_pin.sym} 1320 5050 0 1 {name=l511 lab=vdd}
C {lab_pin.sym} 1320 5080 0 1 {name=l512 lab=vdd}
T {t3 x8: 34 units, 67/8 = +18.5 dB} 1240 5125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5300 0 0 {name=M20g W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5270 0 1 {name=l513 lab=gate_s3}
C {lab_pin.sym} -20 5300 0 0 {name=l514 lab=en_s3}
C {lab_pin.sym} 20 5330 0 1 {name=l515 lab=pt3f}
C {lab_pin.sym} 20 5300 0 1 {name=l516 lab=vss}
T {gate switch, low leakage} -60 5345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 5300 0 0 {name=M21g W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 5330 0 1 {name=l517 lab=gate_s3}
C {lab_pin.sym} 240 5300 0 0 {name=l518 lab=en_s3}
C {lab_pin.sym} 280 5270 0 1 {name=l519 lab=vdd}
C {lab_pin.sym} 280 5300 0 1 {name=l520 lab=vdd}
T {gate off clamp} 200 5345 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 5300 0 0 {name=C20 m=1 value=50f}
C {lab_pin.sym} 520 5270 0 1 {name=l521 lab=t1m}
C {lab_pin.sym} 520 5330 0 1 {name=l522 lab=vss}
T {wire load estimate} 460 5345 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 5300 0 0 {name=C21 m=1 value=50f}
C {lab_pin.sym} 780 5270 0 1 {name=l523 lab=t1p}
C {lab_pin.sym} 780 5330 0 1 {name=l524 lab=vss}
T {wire load estimate} 720 5345 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 5300 0 0 {name=C22 m=1 value=50f}
C {lab_pin.sym} 1040 5270 0 1 {name=l525 lab=t2}
C {lab_pin.sym} 1040 5330 0 1 {name=l526 lab=vss}
T {wire load estimate} 980 5345 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 5300 0 0 {name=C23 m=1 value=50f}
C {lab_pin.sym} 1300 5270 0 1 {name=l527 lab=t3}
C {lab_pin.sym} 1300 5330 0 1 {name=l528 lab=vss}
T {wire load estimate} 1240 5345 0 0 0.2 0.2 {}
