v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=o1p}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=o1n}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=t2}
C {iopin.sym} -420 -320 0 0 {name=p5b lab=t2b}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=c2p}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=c2n}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=k2}
C {opin.sym} -400 -240 0 0 {name=p9 lab=o2p}
C {opin.sym} -400 -220 0 0 {name=p10 lab=o2n}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=600 L=3.5 nf=30 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=drain_n}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=o1p}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=t2}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=t2}
T {0.03 uA/sq at 5 uA, 2100 um2 for flicker and offset} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M2 W=600 L=3.5 nf=30 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l5 lab=drain_p}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=o1n}
C {lab_pin.sym} 320 -230 0 1 {name=l7 lab=t2}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=t2}
T {0.03 uA/sq at 5 uA, 2100 um2 for flicker and offset} 340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M1b W=150 L=3.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l1b lab=drain_n}
C {lab_pin.sym} 780 -200 0 0 {name=l2b lab=o1p_q}
C {lab_pin.sym} 820 -230 0 1 {name=l3b lab=t2b}
C {lab_pin.sym} 820 -200 0 1 {name=l4b lab=t2b}
T {range 0 pair, 1/4 of M1 at 1/4 of its tail (8 units), same density, on a quarter of o1: step 4 x 4 = 24.08 dB} 840 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M2b W=150 L=3.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 1 {name=l5b lab=drain_p}
C {lab_pin.sym} 1080 -200 0 0 {name=l6b lab=o1n_q}
C {lab_pin.sym} 1120 -230 0 1 {name=l7b lab=t2b}
C {lab_pin.sym} 1120 -200 0 1 {name=l8b lab=t2b}
T {range 0 pair, as M1b} 1140 -160 0 0 0.2 0.2 {}
C {capa.sym} 550 -200 0 0 {name=C1 m=1 value=50f}
C {lab_pin.sym} 550 -230 0 1 {name=l9 lab=t2}
C {lab_pin.sym} 550 -170 0 1 {name=l10 lab=vss}
T {wire load estimate} 590 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 W=680 L=1 nf=34 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=o2n}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=drain_n}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=drain_n}
T {W/L 4x the pair, low V_SG keeps pair V_SD} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M4 W=680 L=1 nf=34 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=o2p}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 320 -30 0 1 {name=l17 lab=drain_p}
C {lab_pin.sym} 320 0 0 1 {name=l18 lab=drain_p}
T {W/L 4x the pair, low V_SG keeps pair V_SD} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 W=680 L=1 nf=34 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=o2p}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=c2p}
C {lab_pin.sym} 620 0 0 1 {name=l22 lab=c2p}
T {complement cascode, same size as M3} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M6 W=680 L=1 nf=34 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l23 lab=o2n}
C {lab_pin.sym} 880 0 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=c2n}
C {lab_pin.sym} 920 0 0 1 {name=l26 lab=c2n}
T {complement cascode, same size as M3} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R1 W=5.73 L=2486.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 1 {name=l27 lab=o2p}
C {lab_pin.sym} 0 280 0 1 {name=l28 lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l29 lab=vss}
T {R_L2 141k, A2 = 11.9 at 10 uA after r_o loss, centres the chain gain with stage 1 loaded by the divider} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=R2 W=5.73 L=2486.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 220 0 1 {name=l30 lab=o2n}
C {lab_pin.sym} 300 280 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 250 0 0 {name=l32 lab=vss}
T {R_L2 141k, A2 = 11.9 at 10 uA after r_o loss, centres the chain gain with stage 1 loaded by the divider} 340 290 0 0 0.2 0.2 {}
C {capa.sym} 500 250 0 0 {name=C2 m=1 value=50f}
C {lab_pin.sym} 500 220 0 1 {name=l33 lab=o2p}
C {lab_pin.sym} 500 280 0 1 {name=l34 lab=vss}
T {wire load estimate} 540 290 0 0 0.2 0.2 {}
C {capa.sym} 600 250 0 0 {name=C3 m=1 value=50f}
C {lab_pin.sym} 600 220 0 1 {name=l35 lab=o2n}
C {lab_pin.sym} 600 280 0 1 {name=l36 lab=vss}
T {wire load estimate} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M7[1:0] W=16.0 L=16.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l37 lab=k2}
C {lab_pin.sym} -20 500 0 0 {name=l38 lab=k2}
C {lab_pin.sym} 20 530 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l40 lab=vss}
T {long L for r_o and low gm, unit of 2.5 uA} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M8 W=16.0 L=16.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l41 lab=o2p}
C {lab_pin.sym} 280 500 0 0 {name=l42 lab=k2}
C {lab_pin.sym} 320 530 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l44 lab=vss}
T {long L for r_o and low gm, unit of 2.5 uA} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M9 W=16.0 L=16.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l45 lab=o2n}
C {lab_pin.sym} 580 500 0 0 {name=l46 lab=k2}
C {lab_pin.sym} 620 530 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l48 lab=vss}
T {long L for r_o and low gm, unit of 2.5 uA} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 500 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 470 0 1 {name=l49 lab=k2}
C {lab_pin.sym} 850 530 0 1 {name=l50 lab=vss}
T {k2 decoupling, 0.8 pF} 890 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 250 0 0 {name=Rq1 W=1.41 L=867.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 220 0 1 {name=lq1 lab=o1p}
C {lab_pin.sym} 1100 280 0 1 {name=lq2 lab=o1_d1}
C {lab_pin.sym} 1080 250 0 0 {name=lqb1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 250 0 0 {name=Rq2 W=1.41 L=867.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 220 0 1 {name=lq3 lab=o1_d1}
C {lab_pin.sym} 1300 280 0 1 {name=lq4 lab=o1_d2}
C {lab_pin.sym} 1280 250 0 0 {name=lqb2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 250 0 0 {name=Rq3 W=1.41 L=867.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 220 0 1 {name=lq5 lab=o1_d2}
C {lab_pin.sym} 1500 280 0 1 {name=lq6 lab=o1p_q}
C {lab_pin.sym} 1480 250 0 0 {name=lqb3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 250 0 0 {name=Rq4 W=1.41 L=867.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 220 0 1 {name=lq7 lab=o1p_q}
C {lab_pin.sym} 1700 280 0 1 {name=lq8 lab=o1_mid}
C {lab_pin.sym} 1680 250 0 0 {name=lqb4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 250 0 0 {name=Rq5 W=1.41 L=867.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 220 0 1 {name=lq9 lab=o1_mid}
C {lab_pin.sym} 1900 280 0 1 {name=lq10 lab=o1n_q}
C {lab_pin.sym} 1880 250 0 0 {name=lqb5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 250 0 0 {name=Rq6 W=1.41 L=867.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 220 0 1 {name=lq11 lab=o1n_q}
C {lab_pin.sym} 2100 280 0 1 {name=lq12 lab=o1_d6}
C {lab_pin.sym} 2080 250 0 0 {name=lqb6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 250 0 0 {name=Rq7 W=1.41 L=867.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 220 0 1 {name=lq13 lab=o1_d6}
C {lab_pin.sym} 2300 280 0 1 {name=lq14 lab=o1_d7}
C {lab_pin.sym} 2280 250 0 0 {name=lqb7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 250 0 0 {name=Rq8 W=1.41 L=867.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 220 0 1 {name=lq15 lab=o1_d7}
C {lab_pin.sym} 2500 280 0 1 {name=lq16 lab=o1n}
C {lab_pin.sym} 2480 250 0 0 {name=lqb8 lab=vss}
T {quarter divider across o1 for the range 0 pair: eight 200k segments of one size, taps at 3/8 and 5/8, 800k per side loads stage 1 by 2 %} 1100 300 0 0 0.2 0.2 {}
C {capa.sym} 1100 400 0 0 {name=C5 m=1 value=10f}
C {lab_pin.sym} 1100 370 0 1 {name=ln4_6505 lab=t2b}
C {lab_pin.sym} 1100 430 0 1 {name=ln5_6410 lab=vss}
T {wire load estimate} 1040 445 0 0 0.2 0.2 {}
