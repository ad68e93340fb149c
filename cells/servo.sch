v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=pd}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=fast}
C {iopin.sym} -200 -320 0 0 {name=p5 lab=o2p}
C {iopin.sym} -200 -300 0 0 {name=p6 lab=o2n}
C {iopin.sym} -200 -280 0 0 {name=p7 lab=is}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=out}
C {ipin.sym} -200 -240 0 0 {name=p9 lab=rep}
C {ipin.sym} -200 -220 0 0 {name=p10 lab=g3}
C {ipin.sym} -200 -200 0 0 {name=p11 lab=g2}
T {control inverters} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MLP1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pdb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {long channel, low leakage from 1.8 V logic at 1.98 V} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MLN1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {long channel, low leakage from 1.8 V logic at 1.98 V} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MLP2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=fast}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=fastb}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {long channel, low leakage from 1.8 V logic at 1.98 V} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MLN2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=fastb}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=fast}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {long channel, low leakage from 1.8 V logic at 1.98 V} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MLP3 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=fastb}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=fastd}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {delay for break-before-make} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MLN3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=fastd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=fastb}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vss}
T {delay for break-before-make} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MLP4 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=fastd}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=fastbd}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=vdd}
T {delay for break-before-make} 2440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MLN4 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=fastbd}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=fastd}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=vss}
T {delay for break-before-make} 2840 40 0 0 0.2 0.2 {}
T {bias from is} 0 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPB[11:0] W=2.5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=is}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=is}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=vdd}
T {1 uA from the DAC in twelve units} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPU W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=pdb}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=is}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=vdd}
T {bias off in power-down} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPT W=2.5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=is}
C {lab_pin.sym} 820 330 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=vdd}
T {OTA tail, one unit, 83 nA} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPI[5:0] W=2.5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=is}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=itail}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=vdd}
T {injector tail, 0.5 uA} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPR[2:0] W=2.5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=is}
C {lab_pin.sym} 1620 330 0 1 {name=l51 lab=ref}
C {lab_pin.sym} 1620 300 0 1 {name=l52 lab=vdd}
T {0.25 uA into the reference diode} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MPN[5:0] W=2.5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=is}
C {lab_pin.sym} 2020 330 0 1 {name=l55 lab=nbias}
C {lab_pin.sym} 2020 300 0 1 {name=l56 lab=vdd}
T {0.5 uA into the sink diode} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPF[23:0] W=2.5 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=is}
C {lab_pin.sym} 2420 330 0 1 {name=l59 lab=ftail}
C {lab_pin.sym} 2420 300 0 1 {name=l60 lab=vdd}
T {follower tail, 2 uA, puts its pole with CB well above the fast crossover} 2440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MPQ1 W=1.25 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2780 300 0 0 {name=l62 lab=is}
C {lab_pin.sym} 2820 330 0 1 {name=l63 lab=y1}
C {lab_pin.sym} 2820 300 0 1 {name=l64 lab=vdd}
T {rest current, 1/8 unit (10 nA): the offset goes as the pull-up's mismatch times this current} 2840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 300 0 0 {name=MPQ2 W=1.25 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 3180 300 0 0 {name=l66 lab=is}
C {lab_pin.sym} 3220 330 0 1 {name=l67 lab=y2}
C {lab_pin.sym} 3220 300 0 1 {name=l68 lab=vdd}
T {rest current, matches MPQ1} 3240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=MNB[1:0] W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l69 lab=nbias}
C {lab_pin.sym} 3580 300 0 0 {name=l70 lab=nbias}
C {lab_pin.sym} 3620 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 3620 300 0 1 {name=l72 lab=vss}
T {sink diode} 3640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 300 0 0 {name=MND W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 270 0 1 {name=l73 lab=nbias}
C {lab_pin.sym} 3980 300 0 0 {name=l74 lab=pd}
C {lab_pin.sym} 4020 330 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 4020 300 0 1 {name=l76 lab=vss}
T {bias off in power-down} 4040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 300 0 0 {name=MNS1 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 270 0 1 {name=l77 lab=o2p}
C {lab_pin.sym} 4380 300 0 0 {name=l78 lab=nbias}
C {lab_pin.sym} 4420 330 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 4420 300 0 1 {name=l80 lab=vss}
T {cancels the injector's rest current} 4440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 300 0 0 {name=MNS2 W=8 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 270 0 1 {name=l81 lab=o2n}
C {lab_pin.sym} 4780 300 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 4820 330 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 4820 300 0 1 {name=l84 lab=vss}
T {cancels the injector's rest current} 4840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 300 0 0 {name=MR[1:0] W=85 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 270 0 1 {name=l85 lab=ref}
C {lab_pin.sym} 5180 300 0 0 {name=l86 lab=ref}
C {lab_pin.sym} 5220 330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 5220 300 0 1 {name=l88 lab=vss}
T {injector reference, low enough for the follower's pair at ss 0 C} 5240 340 0 0 0.2 0.2 {}
T {input pair and load} 0 520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP1 W=16 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l89 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l90 lab=out}
C {lab_pin.sym} 20 630 0 1 {name=l91 lab=d1}
C {lab_pin.sym} 20 600 0 1 {name=l92 lab=tail}
T {senses out; 10 nA/sq, 64 um2 because its offset lands on out's level}  40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP2 W=16 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l93 lab=tail}
C {lab_pin.sym} 380 600 0 0 {name=l94 lab=rep}
C {lab_pin.sym} 420 630 0 1 {name=l95 lab=d2}
C {lab_pin.sym} 420 600 0 1 {name=l96 lab=tail}
T {senses rep, the replica of out's level} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN1 W=4 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l97 lab=d1}
C {lab_pin.sym} 780 600 0 0 {name=l98 lab=d1}
C {lab_pin.sym} 820 630 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l100 lab=vss}
T {load, 64 um2 because its mismatch reaches out's level} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN2 W=4 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l101 lab=d2}
C {lab_pin.sym} 1180 600 0 0 {name=l102 lab=d2}
C {lab_pin.sym} 1220 630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l104 lab=vss}
T {load, strong inversion for matching} 1240 640 0 0 0.2 0.2 {}
T {subtraction} 0 820 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN1A W=4 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l105 lab=y1}
C {lab_pin.sym} -20 900 0 0 {name=l106 lab=d1}
C {lab_pin.sym} 20 930 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l108 lab=vss}
T {takes I1 from y1} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MN2A W=4 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l109 lab=p2}
C {lab_pin.sym} 380 900 0 0 {name=l110 lab=d2}
C {lab_pin.sym} 420 930 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l112 lab=vss}
T {copy of I2} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MP2D W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 780 900 0 0 {name=l114 lab=p2}
C {lab_pin.sym} 820 930 0 1 {name=l115 lab=p2}
C {lab_pin.sym} 820 900 0 1 {name=l116 lab=vdd}
T {fold of I2} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MP2A W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l118 lab=p2}
C {lab_pin.sym} 1220 930 0 1 {name=l119 lab=y1}
C {lab_pin.sym} 1220 900 0 1 {name=l120 lab=vdd}
T {gives I2 to y1} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MN2B W=4 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l121 lab=y2}
C {lab_pin.sym} 1580 900 0 0 {name=l122 lab=d2}
C {lab_pin.sym} 1620 930 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l124 lab=vss}
T {takes I2 from y2} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MN1C W=4 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l125 lab=p1}
C {lab_pin.sym} 1980 900 0 0 {name=l126 lab=d1}
C {lab_pin.sym} 2020 930 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l128 lab=vss}
T {copy of I1} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MP1D W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2380 900 0 0 {name=l130 lab=p1}
C {lab_pin.sym} 2420 930 0 1 {name=l131 lab=p1}
C {lab_pin.sym} 2420 900 0 1 {name=l132 lab=vdd}
T {fold of I1} 2440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=MP1A W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2780 900 0 0 {name=l134 lab=p1}
C {lab_pin.sym} 2820 930 0 1 {name=l135 lab=y2}
C {lab_pin.sym} 2820 900 0 1 {name=l136 lab=vdd}
T {gives I1 to y2} 2840 940 0 0 0.2 0.2 {}
T {divider, 1/256 on both sides} 0 1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MDA[31:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l137 lab=y1}
C {lab_pin.sym} -20 1200 0 0 {name=l138 lab=y1}
C {lab_pin.sym} 20 1230 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l140 lab=vss}
T {32-unit diode} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MXA[7:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l141 lab=sa[7:0]}
C {lab_pin.sym} 380 1200 0 0 {name=l142 lab=y1}
C {lab_pin.sym} 420 1230 0 1 {name=l143 lab=sa[6:0],vss}
C {lab_pin.sym} 420 1200 0 1 {name=l144 lab=vss}
T {8 units in series, 1/256 of y1} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MXCA W=2 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l145 lab=x}
C {lab_pin.sym} 780 1200 0 0 {name=l146 lab=y1}
C {lab_pin.sym} 820 1230 0 1 {name=l147 lab=sa[7]}
C {lab_pin.sym} 820 1200 0 1 {name=l148 lab=vss}
T {self-cascode, holds the stack top near 0.12 V; two fingers share the drain, which halves its junction leakage into x} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MDB[31:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l149 lab=y2}
C {lab_pin.sym} 1180 1200 0 0 {name=l150 lab=y2}
C {lab_pin.sym} 1220 1230 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l152 lab=vss}
T {32-unit diode} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MXB[1:0] W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l153 lab=sb[1:0]}
C {lab_pin.sym} 1580 1200 0 0 {name=l154 lab=y2}
C {lab_pin.sym} 1620 1230 0 1 {name=l155 lab=sb[0],vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l156 lab=vss}
T {2 units in series, 1/64 of y2; the pull-up divides by 4 more, so f carries four times the current and keeps its pole} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MXCB W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l157 lab=f}
C {lab_pin.sym} 1980 1200 0 0 {name=l158 lab=y2}
C {lab_pin.sym} 2020 1230 0 1 {name=l159 lab=sb[1]}
C {lab_pin.sym} 2020 1200 0 1 {name=l160 lab=vss}
T {self-cascode, holds the stack top near 0.12 V} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MF1[3:0] W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 2380 1200 0 0 {name=l162 lab=f}
C {lab_pin.sym} 2420 1230 0 1 {name=l163 lab=fc1}
C {lab_pin.sym} 2420 1200 0 1 {name=l164 lab=vdd}
T {mirror input, 4 x the output: the offset goes as its mismatch times the rest current, which MPQ keeps small} 2440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MFC1[3:0] W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l165 lab=fc1}
C {lab_pin.sym} 2780 1200 0 0 {name=l166 lab=is}
C {lab_pin.sym} 2820 1230 0 1 {name=l167 lab=f}
C {lab_pin.sym} 2820 1200 0 1 {name=l168 lab=vdd}
T {cascode, both mirror halves at the same V_SD} 2840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1200 0 0 {name=MF2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 3180 1200 0 0 {name=l170 lab=f}
C {lab_pin.sym} 3220 1230 0 1 {name=l171 lab=fc}
C {lab_pin.sym} 3220 1200 0 1 {name=l172 lab=vdd}
T {turns the y2 share into a source on x} 3240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1200 0 0 {name=MFC W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 1 {name=l173 lab=fc}
C {lab_pin.sym} 3580 1200 0 0 {name=l174 lab=is}
C {lab_pin.sym} 3620 1230 0 1 {name=l175 lab=x}
C {lab_pin.sym} 3620 1200 0 1 {name=l176 lab=vdd}
T {cascode, high output resistance on x} 3640 1240 0 0 0.2 0.2 {}
T {integrator} 0 1420 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CS model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l177 lab=x}
C {lab_pin.sym} 0 1530 0 1 {name=l178 lab=ref}
T {sets the fast-settle crossover at code 31 near 3.6 kHz at tt with the division at 256; lower fine codes settle slower, in proportion to stage 3's gain} 40 1540 0 0 0.2 0.2 {}
T {lower plate on ref: x moves with ref while ref settles after power-down, so x - ref, which the injector reads, holds} 40 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=CB model=cap_mim_m3_1 W=137 L=137 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 1 {name=l179 lab=w}
C {lab_pin.sym} 400 1530 0 1 {name=l180 lab=vss}
T {37 pF, joined to x in normal operation} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MSW W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l181 lab=w}
C {lab_pin.sym} 780 1500 0 0 {name=l182 lab=fastbd}
C {lab_pin.sym} 820 1530 0 1 {name=l183 lab=x}
C {lab_pin.sym} 820 1500 0 1 {name=l184 lab=mid}
T {joins CB to x after fast falls} 840 1540 0 0 0.2 0.2 {}
T {bodies of MSW, MSH and MT1 on mid, in an isolated p-well: awake mid is at h, so the junctions sit at the follower's offset from x and do not leak into x and w when hot; in reset mid is at x, and w and h fall below it only while the follower recharges CB at a wake} 840 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MSH W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l185 lab=w}
C {lab_pin.sym} 1180 1500 0 0 {name=l186 lab=fast}
C {lab_pin.sym} 1220 1530 0 1 {name=l187 lab=h}
C {lab_pin.sym} 1220 1500 0 1 {name=l188 lab=mid}
T {CB follows x during fast} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MT1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l189 lab=x}
C {lab_pin.sym} 1580 1500 0 0 {name=l190 lab=reset}
C {lab_pin.sym} 1620 1530 0 1 {name=l191 lab=mid}
C {lab_pin.sym} 1620 1500 0 1 {name=l192 lab=mid}
T {reset T-switch, held closed past power-down while ref makes most of its rise} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MT2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l193 lab=mid}
C {lab_pin.sym} 1980 1500 0 0 {name=l194 lab=reset}
C {lab_pin.sym} 2020 1530 0 1 {name=l195 lab=ref}
C {lab_pin.sym} 2020 1500 0 1 {name=l196 lab=vss}
T {reset T-switch} 2040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=MT3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l197 lab=mid}
C {lab_pin.sym} 2380 1500 0 0 {name=l198 lab=resetb}
C {lab_pin.sym} 2420 1530 0 1 {name=l199 lab=h}
C {lab_pin.sym} 2420 1500 0 1 {name=l200 lab=vss}
T {holds the T middle at the level of x} 2440 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 1500 0 0 {name=CW1 m=1 value=30f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2800 1470 0 1 {name=l201 lab=x}
C {lab_pin.sym} 2800 1530 0 1 {name=l202 lab=vss}
T {wire load estimate} 2840 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 1500 0 0 {name=CW4 m=1 value=50f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 3200 1470 0 1 {name=l203 lab=w}
C {lab_pin.sym} 3200 1530 0 1 {name=l204 lab=vss}
T {wire load estimate} 3240 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 1500 0 0 {name=CW5 m=1 value=16f footprint=1206 device="well estimate"}
C {lab_pin.sym} 3600 1470 0 1 {name=lCW5a lab=vdd}
C {lab_pin.sym} 3600 1530 0 1 {name=lCW5b lab=mid}
T {the switches' p-well to its deep n-well on vdd, 6 um x 6 um estimated; the kit's diode for it carries a 0.9 nOhm series resistance that stalls the transient; its 0.1 pA at 70 C goes to h awake and to ref in reset} 3640 1540 0 0 0.2 0.2 {}
T {follower} 0 1720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MB1 W=20 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l205 lab=ftail}
C {lab_pin.sym} -20 1800 0 0 {name=l206 lab=x}
C {lab_pin.sym} 20 1830 0 1 {name=l207 lab=b1}
C {lab_pin.sym} 20 1800 0 1 {name=l208 lab=ftail}
T {input, gate on x} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MB2 W=20 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l209 lab=ftail}
C {lab_pin.sym} 380 1800 0 0 {name=l210 lab=h}
C {lab_pin.sym} 420 1830 0 1 {name=l211 lab=h}
C {lab_pin.sym} 420 1800 0 1 {name=l212 lab=ftail}
T {output, unity feedback} 440 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MBN1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l213 lab=b1}
C {lab_pin.sym} 780 1800 0 0 {name=l214 lab=b1}
C {lab_pin.sym} 820 1830 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l216 lab=vss}
T {mirror load} 840 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MBN2 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l217 lab=h}
C {lab_pin.sym} 1180 1800 0 0 {name=l218 lab=b1}
C {lab_pin.sym} 1220 1830 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l220 lab=vss}
T {mirror load} 1240 1840 0 0 0.2 0.2 {}
T {injector} 0 2020 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MI1 W=24 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l221 lab=itail}
C {lab_pin.sym} -20 2100 0 0 {name=l222 lab=w}
C {lab_pin.sym} 20 2130 0 1 {name=l223 lab=o2n}
C {lab_pin.sym} 20 2100 0 1 {name=l224 lab=itail}
T {0.02 uA/sq at L = 2, tracks the reference core} 40 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=MI2 W=24 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l225 lab=itail}
C {lab_pin.sym} 380 2100 0 0 {name=l226 lab=ref}
C {lab_pin.sym} 420 2130 0 1 {name=l227 lab=o2p}
C {lab_pin.sym} 420 2100 0 1 {name=l228 lab=itail}
T {0.02 uA/sq at L = 2, tracks the reference core} 440 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2100 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 800 2070 0 1 {name=l229 lab=o2p}
C {lab_pin.sym} 800 2130 0 1 {name=l230 lab=vss}
T {wire load estimate} 840 2140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2100 0 0 {name=CW3 m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1200 2070 0 1 {name=l231 lab=o2n}
C {lab_pin.sym} 1200 2130 0 1 {name=l232 lab=vss}
T {wire load estimate} 1240 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MYA1 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=lMYA1d lab=y1}
C {lab_pin.sym} 20 2630 0 1 {name=lMYA1s lab=sy1_1}
C {lab_pin.sym} -20 2600 0 0 {name=lMYA1g lab=gy1}
C {lab_pin.sym} 20 2600 0 1 {name=lMYA1b lab=vss}
T {as 32 diode units while g3 or g2 is high; gates switched, so in fast-settle y carries only their drains} 40 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2600 0 0 {name=MSA13 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2570 0 1 {name=lMSA13d lab=sy1_1}
C {lab_pin.sym} 320 2630 0 1 {name=lMSA13s lab=ny1}
C {lab_pin.sym} 280 2600 0 0 {name=lMSA13g lab=g3}
C {lab_pin.sym} 320 2600 0 1 {name=lMSA13b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2600 0 0 {name=MSA12 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2570 0 1 {name=lMSA12d lab=sy1_1}
C {lab_pin.sym} 620 2630 0 1 {name=lMSA12s lab=ny1}
C {lab_pin.sym} 580 2600 0 0 {name=lMSA12g lab=g2}
C {lab_pin.sym} 620 2600 0 1 {name=lMSA12b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=MYA2 W=32 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2570 0 1 {name=lMYA2d lab=y1}
C {lab_pin.sym} 920 2630 0 1 {name=lMYA2s lab=sy1_2}
C {lab_pin.sym} 880 2600 0 0 {name=lMYA2g lab=gy1}
C {lab_pin.sym} 920 2600 0 1 {name=lMYA2b lab=vss}
T {as 64 units while g3 is high} 940 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MSA23 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=lMSA23d lab=sy1_2}
C {lab_pin.sym} 1220 2630 0 1 {name=lMSA23s lab=ny1}
C {lab_pin.sym} 1180 2600 0 0 {name=lMSA23g lab=g3}
C {lab_pin.sym} 1220 2600 0 1 {name=lMSA23b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2600 0 0 {name=MYA3 W=64 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2570 0 1 {name=lMYA3d lab=y1}
C {lab_pin.sym} 1520 2630 0 1 {name=lMYA3s lab=sy1_3}
C {lab_pin.sym} 1480 2600 0 0 {name=lMYA3g lab=gy1}
C {lab_pin.sym} 1520 2600 0 1 {name=lMYA3b lab=vss}
T {as 128 units while g3 and g2 are high} 1540 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2600 0 0 {name=MSA33 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 1 {name=lMSA33d lab=sy1_3}
C {lab_pin.sym} 1820 2630 0 1 {name=lMSA33s lab=sy1_4}
C {lab_pin.sym} 1780 2600 0 0 {name=lMSA33g lab=g3}
C {lab_pin.sym} 1820 2600 0 1 {name=lMSA33b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2600 0 0 {name=MSA32 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 1 {name=lMSA32d lab=sy1_4}
C {lab_pin.sym} 2120 2630 0 1 {name=lMSA32s lab=ny1}
C {lab_pin.sym} 2080 2600 0 0 {name=lMSA32g lab=g2}
C {lab_pin.sym} 2120 2600 0 1 {name=lMSA32b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2900 0 0 {name=MYB1 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2870 0 1 {name=lMYB1d lab=y2}
C {lab_pin.sym} 20 2930 0 1 {name=lMYB1s lab=sy2_1}
C {lab_pin.sym} -20 2900 0 0 {name=lMYB1g lab=gy2}
C {lab_pin.sym} 20 2900 0 1 {name=lMYB1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2900 0 0 {name=MSB13 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2870 0 1 {name=lMSB13d lab=sy2_1}
C {lab_pin.sym} 320 2930 0 1 {name=lMSB13s lab=ny2}
C {lab_pin.sym} 280 2900 0 0 {name=lMSB13g lab=g3}
C {lab_pin.sym} 320 2900 0 1 {name=lMSB13b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2900 0 0 {name=MSB12 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2870 0 1 {name=lMSB12d lab=sy2_1}
C {lab_pin.sym} 620 2930 0 1 {name=lMSB12s lab=ny2}
C {lab_pin.sym} 580 2900 0 0 {name=lMSB12g lab=g2}
C {lab_pin.sym} 620 2900 0 1 {name=lMSB12b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2900 0 0 {name=MYB2 W=32 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2870 0 1 {name=lMYB2d lab=y2}
C {lab_pin.sym} 920 2930 0 1 {name=lMYB2s lab=sy2_2}
C {lab_pin.sym} 880 2900 0 0 {name=lMYB2g lab=gy2}
C {lab_pin.sym} 920 2900 0 1 {name=lMYB2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2900 0 0 {name=MSB23 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2870 0 1 {name=lMSB23d lab=sy2_2}
C {lab_pin.sym} 1220 2930 0 1 {name=lMSB23s lab=ny2}
C {lab_pin.sym} 1180 2900 0 0 {name=lMSB23g lab=g3}
C {lab_pin.sym} 1220 2900 0 1 {name=lMSB23b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2900 0 0 {name=MYB3 W=64 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2870 0 1 {name=lMYB3d lab=y2}
C {lab_pin.sym} 1520 2930 0 1 {name=lMYB3s lab=sy2_3}
C {lab_pin.sym} 1480 2900 0 0 {name=lMYB3g lab=gy2}
C {lab_pin.sym} 1520 2900 0 1 {name=lMYB3b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2900 0 0 {name=MSB33 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2870 0 1 {name=lMSB33d lab=sy2_3}
C {lab_pin.sym} 1820 2930 0 1 {name=lMSB33s lab=sy2_4}
C {lab_pin.sym} 1780 2900 0 0 {name=lMSB33g lab=g3}
C {lab_pin.sym} 1820 2900 0 1 {name=lMSB33b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2900 0 0 {name=MSB32 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2870 0 1 {name=lMSB32d lab=sy2_4}
C {lab_pin.sym} 2120 2930 0 1 {name=lMSB32s lab=ny2}
C {lab_pin.sym} 2080 2900 0 0 {name=lMSB32g lab=g2}
C {lab_pin.sym} 2120 2900 0 1 {name=lMSB32b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2600 0 0 {name=MSN1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2570 0 1 {name=lMSN1d lab=ny1}
C {lab_pin.sym} 2420 2630 0 1 {name=lMSN1s lab=vss}
C {lab_pin.sym} 2380 2600 0 0 {name=lMSN1g lab=fastb}
C {lab_pin.sym} 2420 2600 0 1 {name=lMSN1b lab=vss}
T {extra diodes only in normal mode: fast-settle keeps 1/256, and CS sets its speed} 2440 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2900 0 0 {name=MSN2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2870 0 1 {name=lMSN2d lab=ny2}
C {lab_pin.sym} 2420 2930 0 1 {name=lMSN2s lab=vss}
C {lab_pin.sym} 2380 2900 0 0 {name=lMSN2g lab=fastb}
C {lab_pin.sym} 2420 2900 0 1 {name=lMSN2b lab=vss}
T {reset stretch} -100 3650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3800 0 0 {name=MRP W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3830 0 1 {name=lMRPd lab=stretch}
C {lab_pin.sym} 20 3770 0 1 {name=lMRPs lab=vdd}
C {lab_pin.sym} -20 3800 0 0 {name=lMRPg lab=pdb}
C {lab_pin.sym} 20 3800 0 1 {name=lMRPb lab=vdd}
T {charges the stretch node in power-down} 40 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3800 0 0 {name=MRN W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3770 0 1 {name=lMRNd lab=stretch}
C {lab_pin.sym} 320 3830 0 1 {name=lMRNs lab=vss}
C {lab_pin.sym} 280 3800 0 0 {name=lMRNg lab=nbias}
C {lab_pin.sym} 320 3800 0 1 {name=lMRNb lab=vss}
T {about 30 nA once the servo's bias is up} 340 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3800 0 0 {name=CR model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 3770 0 1 {name=lCR1 lab=stretch}
C {lab_pin.sym} 600 3830 0 1 {name=lCR2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 3800 0 0 {name=MRI1P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3830 0 1 {name=lMRI1Pd lab=resetb}
C {lab_pin.sym} 920 3770 0 1 {name=lMRI1Ps lab=vdd}
C {lab_pin.sym} 880 3800 0 0 {name=lMRI1Pg lab=stretch}
C {lab_pin.sym} 920 3800 0 1 {name=lMRI1Pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3800 0 0 {name=MRI1N W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3770 0 1 {name=lMRI1Nd lab=resetb}
C {lab_pin.sym} 1220 3830 0 1 {name=lMRI1Ns lab=vss}
C {lab_pin.sym} 1180 3800 0 0 {name=lMRI1Ng lab=stretch}
C {lab_pin.sym} 1220 3800 0 1 {name=lMRI1Nb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3800 0 0 {name=MRI2P W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3830 0 1 {name=lMRI2Pd lab=reset}
C {lab_pin.sym} 1520 3770 0 1 {name=lMRI2Ps lab=vdd}
C {lab_pin.sym} 1480 3800 0 0 {name=lMRI2Pg lab=resetb}
C {lab_pin.sym} 1520 3800 0 1 {name=lMRI2Pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3800 0 0 {name=MRI2N W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3770 0 1 {name=lMRI2Nd lab=reset}
C {lab_pin.sym} 1820 3830 0 1 {name=lMRI2Ns lab=vss}
C {lab_pin.sym} 1780 3800 0 0 {name=lMRI2Ng lab=resetb}
C {lab_pin.sym} 1820 3800 0 1 {name=lMRI2Nb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2600 0 0 {name=MGA W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2570 0 1 {name=lMGAd lab=y1}
C {lab_pin.sym} 2720 2630 0 1 {name=lMGAs lab=gy1}
C {lab_pin.sym} 2680 2600 0 0 {name=lMGAg lab=fastb}
C {lab_pin.sym} 2720 2600 0 1 {name=lMGAb lab=vss}
T {gates of the extra diodes on y in normal mode, at vss in fast-settle} 2740 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2600 0 0 {name=MGA0 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2570 0 1 {name=lMGA0d lab=gy1}
C {lab_pin.sym} 3020 2630 0 1 {name=lMGA0s lab=vss}
C {lab_pin.sym} 2980 2600 0 0 {name=lMGA0g lab=fast}
C {lab_pin.sym} 3020 2600 0 1 {name=lMGA0b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2900 0 0 {name=MGB W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2870 0 1 {name=lMGBd lab=y2}
C {lab_pin.sym} 2720 2930 0 1 {name=lMGBs lab=gy2}
C {lab_pin.sym} 2680 2900 0 0 {name=lMGBg lab=fastb}
C {lab_pin.sym} 2720 2900 0 1 {name=lMGBb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2900 0 0 {name=MGB0 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2870 0 1 {name=lMGB0d lab=gy2}
C {lab_pin.sym} 3020 2930 0 1 {name=lMGB0s lab=vss}
C {lab_pin.sym} 2980 2900 0 0 {name=lMGB0g lab=fast}
C {lab_pin.sym} 3020 2900 0 1 {name=lMGB0b lab=vss}
T {In normal mode the division into x is about 256, 512, 1024 or 2048 for stage 3's groups t3a, t3a + t3b, t3c, t3c + t3d (extra diodes on y1 and y2): the loop runs through stage 3, whose gain doubles from group to group, so its crossover stays within the fine codes' 4.7 dB. The OTA keeps its whole tail, so its offset and its inner poles do not move with the code.} -100 2450 0 0 0.2 0.2 {}
