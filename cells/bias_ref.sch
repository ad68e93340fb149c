v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p_vss lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p_pd lab=pd}
C {opin.sym} -300 -340 0 0 {name=p_ib lab=ib}
T {power-down decode} -60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M20 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} 20 210 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l3 lab=pd}
C {lab_pin.sym} 20 240 0 1 {name=l4 lab=vdd}
T {logic, L = 0.5 for leakage} -60 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=M21 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 210 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} 280 270 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 240 240 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 280 240 0 1 {name=l8 lab=vss}
T {logic, L = 0.5 for leakage} 200 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l9 lab=pdx}
C {lab_pin.sym} 540 210 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 500 240 0 0 {name=l11 lab=pdb}
C {lab_pin.sym} 540 240 0 1 {name=l12 lab=vdd}
T {logic, L = 0.5 for leakage} 460 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 240 0 0 {name=M23 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l13 lab=pdx}
C {lab_pin.sym} 800 270 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 760 240 0 0 {name=l15 lab=pdb}
C {lab_pin.sym} 800 240 0 1 {name=l16 lab=vss}
T {logic, L = 0.5 for leakage} 720 285 0 0 0.2 0.2 {}
T {PMOS beta multiplier, K = 8, I_ref = n U_T ln 8 / R_ref} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M1 W=42 L=6 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l17 lab=pg}
C {lab_pin.sym} 20 670 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l19 lab=pg}
C {lab_pin.sym} 20 700 0 1 {name=l20 lab=vdd}
T {unit, 0.071 uA/sq at 0.5 uA, 252 um2 for matching} -60 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 700 0 0 {name=M2[7:0] W=42 L=6 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 730 0 1 {name=l21 lab=kc}
C {lab_pin.sym} 280 670 0 1 {name=l22 lab=sk}
C {lab_pin.sym} 240 700 0 0 {name=l23 lab=pg}
C {lab_pin.sym} 280 700 0 1 {name=l24 lab=sk}
T {K = 8 units, well at own source} 200 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 950 0 0 {name=M2c W=448 L=0.5 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 980 0 1 {name=l21c lab=ib}
C {lab_pin.sym} 280 920 0 1 {name=l22c lab=kc}
C {lab_pin.sym} 240 950 0 0 {name=l23c lab=pg}
C {lab_pin.sym} 280 950 0 1 {name=l24c lab=kc}
T {self-cascode of the K branch, W/L 16 x: holds the core's V_SD near 0.16 V, so ib no longer follows vdd through the core's r_o; its drain is the output} 200 995 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 700 0 0 {name=R1 W=1.41 L=260.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 670 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 520 730 0 1 {name=l26 lab=ref1}
C {lab_pin.sym} 500 700 0 0 {name=l27 lab=vss}
T {R_ref, four segments} 460 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 700 0 0 {name=R2 W=1.41 L=260.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 670 0 1 {name=l28 lab=ref1}
C {lab_pin.sym} 780 730 0 1 {name=l29 lab=ref2}
C {lab_pin.sym} 760 700 0 0 {name=l30 lab=vss}
T {segment, W = 1.41 for area} 720 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 700 0 0 {name=R3 W=1.41 L=260.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 670 0 1 {name=l31 lab=ref2}
C {lab_pin.sym} 1040 730 0 1 {name=l32 lab=ref3}
C {lab_pin.sym} 1020 700 0 0 {name=l33 lab=vss}
T {segment, W = 1.41 for area} 980 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 700 0 0 {name=R4 W=1.41 L=260.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 670 0 1 {name=l34 lab=ref3}
C {lab_pin.sym} 1300 730 0 1 {name=l35 lab=sk}
C {lab_pin.sym} 1280 700 0 0 {name=l36 lab=vss}
T {segment, W = 1.41 for area} 1240 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 700 0 0 {name=M3[7:0] W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 670 0 1 {name=l37 lab=pgx}
C {lab_pin.sym} 1580 730 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1540 700 0 0 {name=l39 lab=ib}
C {lab_pin.sym} 1580 700 0 1 {name=l40 lab=vss}
T {copy of the DAC input diode, which closes the core} 1500 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 700 0 0 {name=M4[7:0] W=8 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 670 0 1 {name=l41 lab=pg}
C {lab_pin.sym} 1840 730 0 1 {name=l42 lab=pgx}
C {lab_pin.sym} 1800 700 0 0 {name=l43 lab=ib}
C {lab_pin.sym} 1840 700 0 1 {name=l44 lab=vss}
T {self-cascode top, W/L 16 x M3, L = 8 for r_o: pg follows vdd} 1760 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=M5 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l45 lab=pgx}
C {lab_pin.sym} 20 950 0 1 {name=l46 lab=vss}
C {lab_pin.sym} -20 920 0 0 {name=l47 lab=pdx}
C {lab_pin.sym} 20 920 0 1 {name=l48 lab=vss}
T {holds the middle node in power-down} -60 965 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 920 0 0 {name=C2 m=1 value=50f}
C {lab_pin.sym} 260 890 0 1 {name=l49 lab=pg}
C {lab_pin.sym} 260 950 0 1 {name=l50 lab=vdd}
T {wire load estimate} 200 965 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 920 0 0 {name=C3 m=1 value=50f}
C {lab_pin.sym} 520 890 0 1 {name=l51 lab=ib}
C {lab_pin.sym} 520 950 0 1 {name=l52 lab=vss}
T {wire load estimate} 460 965 0 0 0.2 0.2 {}
T {The K branch leaves the cell at ib and returns through the DAC input diode (eight units as M3 and M4), so ib is the core current itself and no copy adds mismatch.} -60 1260 0 0 0.2 0.2 {}
T {power-down clamps} -60 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1620 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l53 lab=pg}
C {lab_pin.sym} 20 1590 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} -20 1620 0 0 {name=l55 lab=pdb}
C {lab_pin.sym} 20 1620 0 1 {name=l56 lab=vdd}
T {off clamp, pg to vdd} -60 1665 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1620 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1590 0 1 {name=l57 lab=ib}
C {lab_pin.sym} 280 1650 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 240 1620 0 0 {name=l59 lab=pdx}
C {lab_pin.sym} 280 1620 0 1 {name=l60 lab=vss}
T {off clamp, ib to vss} 200 1665 0 0 0.2 0.2 {}
T {start-up} -60 1960 0 0 0.2 0.2 {}
T {M8 senses current in the K branch, not the pg swing, because pg and sk move together through the M2 gate capacitance.} -60 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2320 0 0 {name=M8 W=5.25 L=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2350 0 1 {name=l61 lab=s}
C {lab_pin.sym} 20 2290 0 1 {name=l62 lab=sk}
C {lab_pin.sym} -20 2320 0 0 {name=l63 lab=pg}
C {lab_pin.sym} 20 2320 0 1 {name=l64 lab=sk}
T {1/8 of a unit} -60 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2320 0 0 {name=M9 W=0.58 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2290 0 1 {name=l65 lab=s}
C {lab_pin.sym} 280 2350 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 240 2320 0 0 {name=l67 lab=pdx}
C {lab_pin.sym} 280 2320 0 1 {name=l68 lab=vss}
T {reset of s in power-down, with M16 the former W = 1 on s} 200 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2320 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 2290 0 1 {name=l69 lab=s}
C {lab_pin.sym} 520 2350 0 1 {name=l70 lab=vss}
T {holds the kick for about 1 us} 460 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 2320 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2350 0 1 {name=l71 lab=y}
C {lab_pin.sym} 800 2290 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 760 2320 0 0 {name=l73 lab=pdx}
C {lab_pin.sym} 800 2320 0 1 {name=l74 lab=vdd}
T {NOR, L = 0.5 for leakage} 720 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2320 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2350 0 1 {name=l75 lab=x}
C {lab_pin.sym} 1060 2290 0 1 {name=l76 lab=y}
C {lab_pin.sym} 1020 2320 0 0 {name=l77 lab=s}
C {lab_pin.sym} 1060 2320 0 1 {name=l78 lab=vdd}
T {NOR, L = 0.5 for leakage} 980 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2320 0 0 {name=M12 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2290 0 1 {name=l79 lab=x}
C {lab_pin.sym} 1320 2350 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1280 2320 0 0 {name=l81 lab=s}
C {lab_pin.sym} 1320 2320 0 1 {name=l82 lab=vss}
T {NOR, L = 0.5 for leakage} 1240 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2320 0 0 {name=M13 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2290 0 1 {name=l83 lab=x}
C {lab_pin.sym} 1580 2350 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1540 2320 0 0 {name=l85 lab=pdx}
C {lab_pin.sym} 1580 2320 0 1 {name=l86 lab=vss}
T {NOR, L = 0.5 for leakage} 1500 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2320 0 0 {name=M14 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 2290 0 1 {name=l87 lab=pg}
C {lab_pin.sym} 1840 2350 0 1 {name=l88 lab=ib}
C {lab_pin.sym} 1800 2320 0 0 {name=l89 lab=x}
C {lab_pin.sym} 1840 2320 0 1 {name=l90 lab=vss}
T {kick, off once s is high} 1760 2365 0 0 0.2 0.2 {}
T {re-arm after a supply dip} -60 2480 0 0 0.2 0.2 {}
T {M8 drains s only down to sk, which follows vdd, so a dip to about 0.7 V left s at the NOR threshold and the kick disarmed. m keeps its charge through a dip. Once vdd falls a threshold below m, M15 lifts r and M16 empties s, so the kick fires when the supply returns. M17 holds r low while the core carries current, in normal operation and in a dip too shallow to stop the core.} -60 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2660 0 0 {name=M18 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 2690 0 1 {name=l92 lab=m}
C {lab_pin.sym} -20 2660 0 0 {name=l93 lab=m}
C {lab_pin.sym} 20 2660 0 1 {name=l94 lab=m}
T {diode, well at m so m holds} -60 2705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 2660 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 2630 0 1 {name=l95 lab=m}
C {lab_pin.sym} 260 2690 0 1 {name=l96 lab=vss}
T {ten times r} 200 2705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2660 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2630 0 1 {name=l97 lab=m}
C {lab_pin.sym} 540 2690 0 1 {name=l98 lab=r}
C {lab_pin.sym} 500 2660 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 540 2660 0 1 {name=l100 lab=m}
T {L = 0.15 for its lower threshold at ss} 460 2705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2660 0 0 {name=M16 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2630 0 1 {name=l101 lab=s}
C {lab_pin.sym} 800 2690 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 760 2660 0 0 {name=l103 lab=r}
C {lab_pin.sym} 800 2660 0 1 {name=l104 lab=vss}
T {empties s within ns} 720 2705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2660 0 0 {name=M17 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2630 0 1 {name=l105 lab=r}
C {lab_pin.sym} 1060 2690 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1020 2660 0 0 {name=l107 lab=ib}
C {lab_pin.sym} 1060 2660 0 1 {name=l108 lab=vss}
T {holds r low while the core runs} 980 2705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2660 0 0 {name=M19 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2630 0 1 {name=l109 lab=r}
C {lab_pin.sym} 1320 2690 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1280 2660 0 0 {name=l111 lab=pdx}
C {lab_pin.sym} 1320 2660 0 1 {name=l112 lab=vss}
T {reset of r in power-down} 1240 2705 0 0 0.2 0.2 {}
