v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p_vss lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p_pd lab=pd}
C {opin.sym} -300 -240 0 0 {name=p_ib lab=ib}
T {PMOS beta multiplier, K = 8, I_ref = nU_T ln(8) / R_ref} -300 -400 0 0 0.2 0.2 {}
T {power-down decode} -300 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 0 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 30 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} -270 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} -230 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -230 0 0 1 {name=l4 lab=vdd}
T {logic, long L for low leakage} -310 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 150 0 0 {name=M21 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 120 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} -270 150 0 0 {name=l6 lab=pd}
C {lab_pin.sym} -230 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -230 150 0 1 {name=l8 lab=vss}
T {logic, L = 0.5 for leakage} -310 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 350 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 380 0 1 {name=l9 lab=pdx}
C {lab_pin.sym} -270 350 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} -230 320 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -230 350 0 1 {name=l12 lab=vdd}
T {logic, L = 0.5 for leakage} -310 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 500 0 0 {name=M23 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 470 0 1 {name=l13 lab=pdx}
C {lab_pin.sym} -270 500 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} -230 530 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -230 500 0 1 {name=l16 lab=vss}
T {logic, L = 0.5 for leakage} -310 545 0 0 0.2 0.2 {}
T {core} 100 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=M1 W=14 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 30 0 1 {name=l17 lab=pg}
C {lab_pin.sym} 130 0 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 170 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 170 0 0 1 {name=l20 lab=vdd}
T {unit, 0.07 uA/sq at 0.5 uA, L = 2 for matching} 90 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 150 0 0 {name=M2[7:0] W=14 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 180 0 1 {name=l21 lab=ng}
C {lab_pin.sym} 430 150 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 470 120 0 1 {name=l23 lab=sk}
C {lab_pin.sym} 470 150 0 1 {name=l24 lab=sk}
T {K = 8 units, well at own source} 390 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 470 -300 0 0 {name=R1 W=1.41 L=260.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 470 -330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 470 -270 0 1 {name=l26 lab=ref1}
C {lab_pin.sym} 450 -300 0 0 {name=l27 lab=vss}
T {R_ref 237k, four segments} 410 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 470 -200 0 0 {name=R2 W=1.41 L=260.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 470 -230 0 1 {name=l28 lab=ref1}
C {lab_pin.sym} 470 -170 0 1 {name=l29 lab=ref2}
C {lab_pin.sym} 450 -200 0 0 {name=l30 lab=vss}
T {segment, W = 1.41 for area} 410 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 470 -100 0 0 {name=R3 W=1.41 L=260.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 470 -130 0 1 {name=l31 lab=ref2}
C {lab_pin.sym} 470 -70 0 1 {name=l32 lab=ref3}
C {lab_pin.sym} 450 -100 0 0 {name=l33 lab=vss}
T {segment, W = 1.41 for area} 410 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 470 0 0 0 {name=R4 W=1.41 L=260.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 470 -30 0 1 {name=l34 lab=ref3}
C {lab_pin.sym} 470 30 0 1 {name=l35 lab=sk}
C {lab_pin.sym} 450 0 0 0 {name=l36 lab=vss}
T {segment, W = 1.41 for area} 410 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 350 0 0 {name=M3 W=4 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 320 0 1 {name=l37 lab=pg}
C {lab_pin.sym} 130 350 0 0 {name=l38 lab=ng}
C {lab_pin.sym} 170 380 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 170 350 0 1 {name=l40 lab=vss}
T {mirror, 32 um2 for matching} 90 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 350 0 0 {name=M4 W=4 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 320 0 1 {name=l41 lab=ng}
C {lab_pin.sym} 430 350 0 0 {name=l42 lab=ng}
C {lab_pin.sym} 470 380 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 470 350 0 1 {name=l44 lab=vss}
T {diode, same as M3} 390 395 0 0 0.2 0.2 {}
C {devices/capa.sym} 50 150 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 50 120 0 1 {name=l45 lab=pg}
C {lab_pin.sym} 50 180 0 1 {name=l46 lab=vdd}
T {wire load estimate} -10 195 0 0 0.2 0.2 {}
T {output} 750 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 W=14 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l47 lab=ib}
C {lab_pin.sym} 780 0 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 820 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l50 lab=vdd}
T {unit copy of M1} 740 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 950 150 0 0 {name=C3 m=1 value=50f}
C {lab_pin.sym} 950 120 0 1 {name=l51 lab=ib}
C {lab_pin.sym} 950 180 0 1 {name=l52 lab=vss}
T {wire load estimate} 890 195 0 0 0.2 0.2 {}
T {power-down clamps} 750 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 350 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 380 0 1 {name=l53 lab=pg}
C {lab_pin.sym} 780 350 0 0 {name=l54 lab=pdb}
C {lab_pin.sym} 820 320 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 820 350 0 1 {name=l56 lab=vdd}
T {off clamp, pg to vdd} 740 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l57 lab=ng}
C {lab_pin.sym} 780 500 0 0 {name=l58 lab=pdx}
C {lab_pin.sym} 820 530 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l60 lab=vss}
T {off clamp, ng to vss} 740 545 0 0 0.2 0.2 {}
T {start-up} 1100 -150 0 0 0.2 0.2 {}
T {M8 senses current in the K branch, not the pg swing, because} 1100 -120 0 0 0.2 0.2 {}
T {pg and sk move together through the M2 gate capacitance.} 1100 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 0 0 0 {name=M8 W=1.75 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 30 0 1 {name=l61 lab=s}
C {lab_pin.sym} 1130 0 0 0 {name=l62 lab=pg}
C {lab_pin.sym} 1170 -30 0 1 {name=l63 lab=sk}
C {lab_pin.sym} 1170 0 0 1 {name=l64 lab=sk}
T {1/8 of a unit} 1090 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 200 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 170 0 1 {name=l65 lab=s}
C {lab_pin.sym} 1130 200 0 0 {name=l66 lab=pdx}
C {lab_pin.sym} 1170 230 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1170 200 0 1 {name=l68 lab=vss}
T {reset of s in power-down} 1090 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l69 lab=s}
C {lab_pin.sym} 1300 230 0 1 {name=l70 lab=vss}
T {holds the kick for about 1 us} 1240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l71 lab=y}
C {lab_pin.sym} 1480 0 0 0 {name=l72 lab=pdx}
C {lab_pin.sym} 1520 -30 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l74 lab=vdd}
T {NOR, L = 0.5 for leakage} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 180 0 1 {name=l75 lab=x}
C {lab_pin.sym} 1480 150 0 0 {name=l76 lab=s}
C {lab_pin.sym} 1520 120 0 1 {name=l77 lab=y}
C {lab_pin.sym} 1520 150 0 1 {name=l78 lab=vdd}
T {NOR, L = 0.5 for leakage} 1440 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 350 0 0 {name=M12 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 320 0 1 {name=l79 lab=x}
C {lab_pin.sym} 1480 350 0 0 {name=l80 lab=s}
C {lab_pin.sym} 1520 380 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1520 350 0 1 {name=l82 lab=vss}
T {NOR, L = 0.5 for leakage} 1440 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 350 0 0 {name=M13 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 320 0 1 {name=l83 lab=x}
C {lab_pin.sym} 1680 350 0 0 {name=l84 lab=pdx}
C {lab_pin.sym} 1720 380 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1720 350 0 1 {name=l86 lab=vss}
T {NOR, L = 0.5 for leakage} 1640 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 0 0 0 {name=M14 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 -30 0 1 {name=l87 lab=pg}
C {lab_pin.sym} 1830 0 0 0 {name=l88 lab=x}
C {lab_pin.sym} 1870 30 0 1 {name=l89 lab=ng}
C {lab_pin.sym} 1870 0 0 1 {name=l90 lab=vss}
T {kick, off once s is high} 1790 45 0 0 0.2 0.2 {}
