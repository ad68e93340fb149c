v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=in_mic}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=in_pzo}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=t1m}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=t1p}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=fast}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=sel}
C {opin.sym} -400 -260 0 0 {name=p8 lab=o1p}
C {opin.sym} -400 -240 0 0 {name=p9 lab=o1n}
C {sky130_fd_pr/pfet_01v8.sym} -200 -700 0 0 {name=M20 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -670 0 1 {name=l1 lab=fast_b}
C {lab_pin.sym} -220 -700 0 0 {name=l2 lab=fast}
C {lab_pin.sym} -180 -730 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -180 -700 0 1 {name=l4 lab=vdd}
T {fast inverter, L = 0.5: a 1.8 V high on a 1.98 V supply leaves 0.5 uA through L = 0.15 at ff 70 C} -160 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -600 0 0 {name=M21 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -630 0 1 {name=l5 lab=fast_b}
C {lab_pin.sym} -220 -600 0 0 {name=l6 lab=fast}
C {lab_pin.sym} -180 -570 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -180 -600 0 1 {name=l8 lab=vss}
T {logic inverter} -260 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l9 lab=mute}
C {lab_pin.sym} -20 -700 0 0 {name=l10 lab=fast_b}
C {lab_pin.sym} 20 -730 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -700 0 1 {name=l12 lab=vdd}
T {logic inverter} 40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l13 lab=mute}
C {lab_pin.sym} -20 -600 0 0 {name=l14 lab=fast_b}
C {lab_pin.sym} 20 -570 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -600 0 1 {name=l16 lab=vss}
T {deselected input muted: its series switch open and its gate side shorted, so the idle pair cannot pull on its pin} 200 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=M24 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -670 0 1 {name=l200 lab=sel_b}
C {lab_pin.sym} 180 -700 0 0 {name=l201 lab=sel}
C {lab_pin.sym} 220 -730 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 220 -700 0 1 {name=l203 lab=vdd}
T {sel inverter, L = 0.5 for leakage} 240 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=M25 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l204 lab=sel_b}
C {lab_pin.sym} 180 -600 0 0 {name=l205 lab=sel}
C {lab_pin.sym} 220 -570 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 220 -600 0 1 {name=l207 lab=vss}
T {sel inverter} 240 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=M26 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -670 0 1 {name=l208 lab=stack_mic}
C {lab_pin.sym} 380 -700 0 0 {name=l209 lab=mute}
C {lab_pin.sym} 420 -730 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 420 -700 0 1 {name=l211 lab=vdd}
T {electret enable NOR, L = 0.5 for leakage} 440 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=M27 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -670 0 1 {name=l212 lab=en_mic}
C {lab_pin.sym} 580 -700 0 0 {name=l213 lab=sel}
C {lab_pin.sym} 620 -730 0 1 {name=l214 lab=stack_mic}
C {lab_pin.sym} 620 -700 0 1 {name=l215 lab=stack_mic}
T {well on its source, as no strip is at vdd} 640 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=M28 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l216 lab=en_mic}
C {lab_pin.sym} 380 -600 0 0 {name=l217 lab=mute}
C {lab_pin.sym} 420 -570 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 420 -600 0 1 {name=l219 lab=vss}
T {NOR pull-down, L = 0.5 for leakage} 440 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=M29 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l220 lab=en_mic}
C {lab_pin.sym} 580 -600 0 0 {name=l221 lab=sel}
C {lab_pin.sym} 620 -570 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 620 -600 0 1 {name=l223 lab=vss}
T {NOR pull-down, L = 0.5 for leakage} 640 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=M30 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -670 0 1 {name=l224 lab=mute_mic}
C {lab_pin.sym} 780 -700 0 0 {name=l225 lab=en_mic}
C {lab_pin.sym} 820 -730 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 820 -700 0 1 {name=l227 lab=vdd}
T {electret short, L = 0.5 for leakage} 840 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=M31 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l228 lab=mute_mic}
C {lab_pin.sym} 780 -600 0 0 {name=l229 lab=en_mic}
C {lab_pin.sym} 820 -570 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 820 -600 0 1 {name=l231 lab=vss}
T {electret short} 840 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=M32 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -670 0 1 {name=l232 lab=stack_pzo}
C {lab_pin.sym} 980 -700 0 0 {name=l233 lab=mute}
C {lab_pin.sym} 1020 -730 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 1020 -700 0 1 {name=l235 lab=vdd}
T {piezo enable NOR, L = 0.5 for leakage} 1040 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=M33 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -670 0 1 {name=l236 lab=en_pzo}
C {lab_pin.sym} 1180 -700 0 0 {name=l237 lab=sel_b}
C {lab_pin.sym} 1220 -730 0 1 {name=l238 lab=stack_pzo}
C {lab_pin.sym} 1220 -700 0 1 {name=l239 lab=stack_pzo}
T {well on its source, as no strip is at vdd} 1240 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=M34 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l240 lab=en_pzo}
C {lab_pin.sym} 980 -600 0 0 {name=l241 lab=mute}
C {lab_pin.sym} 1020 -570 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1020 -600 0 1 {name=l243 lab=vss}
T {NOR pull-down, L = 0.5 for leakage} 1040 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=M35 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l244 lab=en_pzo}
C {lab_pin.sym} 1180 -600 0 0 {name=l245 lab=sel_b}
C {lab_pin.sym} 1220 -570 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 1220 -600 0 1 {name=l247 lab=vss}
T {NOR pull-down, L = 0.5 for leakage} 1240 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=M36 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -670 0 1 {name=l248 lab=mute_pzo}
C {lab_pin.sym} 1380 -700 0 0 {name=l249 lab=en_pzo}
C {lab_pin.sym} 1420 -730 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 1420 -700 0 1 {name=l251 lab=vdd}
T {piezo short, L = 0.5 for leakage} 1440 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=M37 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l252 lab=mute_pzo}
C {lab_pin.sym} 1380 -600 0 0 {name=l253 lab=en_pzo}
C {lab_pin.sym} 1420 -570 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 1420 -600 0 1 {name=l255 lab=vss}
T {piezo short} 1440 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 -300 0 0 {name=R1 W=1 L=9.8 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l21 lab=in_mic}
C {lab_pin.sym} 0 -270 0 1 {name=l22 lab=clamp_mic}
T {500 ohm series} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 -300 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 130 -300 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 170 -270 0 1 {name=l25 lab=clamp_mic}
C {lab_pin.sym} 170 -300 0 1 {name=l26 lab=vss}
T {clamp to vss} 190 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M2 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 320 -330 0 1 {name=l29 lab=clamp_mic}
C {lab_pin.sym} 320 -300 0 1 {name=l30 lab=vdd}
T {clamp to vdd} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 -300 0 0 {name=R2 W=0.35 L=99.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 -330 0 1 {name=l31 lab=clamp_mic}
C {lab_pin.sym} 450 -270 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 430 -300 0 0 {name=l33 lab=vss}
T {100k input bias} 490 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M3 W=8 L=0.35 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l34 lab=clamp_mic}
C {lab_pin.sym} 580 -300 0 0 {name=l35 lab=en_mic}
C {lab_pin.sym} 620 -270 0 1 {name=l36 lab=gate_mic}
C {lab_pin.sym} 620 -300 0 1 {name=l37 lab=vss}
T {200 ohm on, series switch} 640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -300 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -330 0 1 {name=l38 lab=gate_mic}
C {lab_pin.sym} 730 -300 0 0 {name=l39 lab=mute_mic}
C {lab_pin.sym} 770 -270 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 770 -300 0 1 {name=l41 lab=vss}
T {mute short} 790 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 200 0 0 {name=R11 W=1 L=9.8 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l44 lab=in_pzo}
C {lab_pin.sym} 0 230 0 1 {name=l45 lab=clamp_pzo}
T {500 ohm series} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 170 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 130 200 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 170 230 0 1 {name=l48 lab=clamp_pzo}
C {lab_pin.sym} 170 200 0 1 {name=l49 lab=vss}
T {clamp to vss} 190 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M12 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 320 170 0 1 {name=l52 lab=clamp_pzo}
C {lab_pin.sym} 320 200 0 1 {name=l53 lab=vdd}
T {clamp to vdd} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 200 0 0 {name=R12 W=0.35 L=995 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 170 0 1 {name=l54 lab=clamp_pzo}
C {lab_pin.sym} 450 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 430 200 0 0 {name=l56 lab=vss}
T {1M input bias, 34 Hz with 4.7 nF} 490 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M13 W=8 L=0.35 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l57 lab=clamp_pzo}
C {lab_pin.sym} 580 200 0 0 {name=l58 lab=en_pzo}
C {lab_pin.sym} 620 230 0 1 {name=l59 lab=gate_pzo}
C {lab_pin.sym} 620 200 0 1 {name=l60 lab=vss}
T {200 ohm on, series switch} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=M14 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l61 lab=gate_pzo}
C {lab_pin.sym} 730 200 0 0 {name=l62 lab=mute_pzo}
C {lab_pin.sym} 770 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 770 200 0 1 {name=l64 lab=vss}
T {mute short} 790 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 W=820 L=2.5 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l67 lab=o1n}
C {lab_pin.sym} 1180 0 0 0 {name=l68 lab=gate_mic}
C {lab_pin.sym} 1220 -30 0 1 {name=l69 lab=sa_mic}
C {lab_pin.sym} 1220 0 0 1 {name=l70 lab=sa_mic}
T {0.03 uA/sq at 10 uA, 2050 um2 for flicker} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 0 0 0 {name=M6 W=820 L=2.5 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 30 0 1 {name=l71 lab=o1p}
C {lab_pin.sym} 1430 0 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1470 -30 0 1 {name=l73 lab=sb_mic}
C {lab_pin.sym} 1470 0 0 1 {name=l74 lab=sb_mic}
T {0.03 uA/sq at 10 uA, 2050 um2 for flicker} 1490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -200 0 0 {name=R3 W=5.73 L=99.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -230 0 1 {name=l75 lab=t1m}
C {lab_pin.sym} 1200 -170 0 1 {name=l76 lab=sa_mic}
C {lab_pin.sym} 1180 -200 0 0 {name=l77 lab=vss}
T {R_s, gm*R_s = 1} 1240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1450 -200 0 0 {name=R4 W=5.73 L=99.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1450 -230 0 1 {name=l78 lab=t1m}
C {lab_pin.sym} 1450 -170 0 1 {name=l79 lab=sb_mic}
C {lab_pin.sym} 1430 -200 0 0 {name=l80 lab=vss}
T {R_s, gm*R_s = 1} 1490 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M15 W=820 L=2.5 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l83 lab=o1n}
C {lab_pin.sym} 1780 0 0 0 {name=l84 lab=gate_pzo}
C {lab_pin.sym} 1820 -30 0 1 {name=l85 lab=sa_pzo}
C {lab_pin.sym} 1820 0 0 1 {name=l86 lab=sa_pzo}
T {0.03 uA/sq at 10 uA, 2050 um2 for flicker} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 0 0 0 {name=M16 W=820 L=2.5 nf=40 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 30 0 1 {name=l87 lab=o1p}
C {lab_pin.sym} 2030 0 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 2070 -30 0 1 {name=l89 lab=sb_pzo}
C {lab_pin.sym} 2070 0 0 1 {name=l90 lab=sb_pzo}
T {0.03 uA/sq at 10 uA, 2050 um2 for flicker} 2090 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -200 0 0 {name=R13 W=5.73 L=99.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -230 0 1 {name=l91 lab=t1p}
C {lab_pin.sym} 1800 -170 0 1 {name=l92 lab=sa_pzo}
C {lab_pin.sym} 1780 -200 0 0 {name=l93 lab=vss}
T {R_s, gm*R_s = 1} 1840 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2050 -200 0 0 {name=R14 W=5.73 L=99.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2050 -230 0 1 {name=l94 lab=t1p}
C {lab_pin.sym} 2050 -170 0 1 {name=l95 lab=sb_pzo}
C {lab_pin.sym} 2030 -200 0 0 {name=l96 lab=vss}
T {R_s, gm*R_s = 1} 2090 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 300 0 0 {name=R5 W=5.73 L=276.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 270 0 1 {name=l99 lab=o1p}
C {lab_pin.sym} 1400 330 0 1 {name=l100 lab=foot}
C {lab_pin.sym} 1380 300 0 0 {name=l101 lab=vss}
T {R_L1 15.8k, A1 = 2.7 dB: centres the chain error over the 32 codes} 1440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1650 300 0 0 {name=R6 W=5.73 L=276.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1650 270 0 1 {name=l102 lab=o1n}
C {lab_pin.sym} 1650 330 0 1 {name=l103 lab=foot}
C {lab_pin.sym} 1630 300 0 0 {name=l104 lab=vss}
T {R_L1 15.8k, A1 = 2.7 dB: centres the chain error over the 32 codes} 1690 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 300 0 0 {name=R7 W=5.73 L=130.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 270 0 1 {name=l105 lab=foot}
C {lab_pin.sym} 1900 330 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1880 300 0 0 {name=l107 lab=vss}
T {R_F 7.5k, lifts common mode 0.15 V} 1940 340 0 0 0.2 0.2 {}
