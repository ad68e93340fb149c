v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 130 {}
L 4 80 130 -80 130 {}
L 4 -80 130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vdd dir=inout}
T {vdd} -75 -115 0 0 0.15 0.15 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vss dir=inout}
T {vss} -75 -95 0 0 0.15 0.15 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=pd dir=in}
T {pd} -75 -75 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=fast dir=in}
T {fast} -75 -55 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=sel dir=in}
T {sel} -75 -35 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=range dir=in}
T {range} -75 -15 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=g3 dir=in}
T {g3} -75 5 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=g2 dir=in}
T {g2} -75 25 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=g1 dir=in}
T {g1} -75 45 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=g0 dir=in}
T {g0} -75 65 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=ib dir=in}
T {ib} -75 85 0 0 0.15 0.15 {}
L 4 80 -110 100 -110 {}
B 5 97.5 -112.5 102.5 -107.5 {name=t1m dir=out}
T {t1m} 75 -115 0 1 0.15 0.15 {}
L 4 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=t1p dir=out}
T {t1p} 75 -95 0 1 0.15 0.15 {}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=t2 dir=out}
T {t2} 75 -75 0 1 0.15 0.15 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=t2bp dir=out}
T {t2bp} 75 -65 0 1 0.15 0.15 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=t2bn dir=out}
T {t2bn} 75 -45 0 1 0.15 0.15 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=c2p dir=out}
T {c2p} 75 -55 0 1 0.15 0.15 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=c2n dir=out}
T {c2n} 75 -35 0 1 0.15 0.15 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=t3a dir=out}
T {t3a} 75 -25 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=t3b dir=out}
T {t3b} 75 -15 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=t3c dir=out}
T {t3c} 75 -5 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=t3d dir=out}
T {t3d} 75 15 0 1 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=is dir=out}
T {is} 75 5 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=k2 dir=out}
T {k2} 75 25 0 1 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=b3 dir=out}
T {b3} 75 45 0 1 0.15 0.15 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=io dir=out}
T {io} 75 65 0 1 0.15 0.15 {}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -150 0 0 0.2 0.2 {hcenter=true}
