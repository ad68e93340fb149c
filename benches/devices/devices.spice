palmic-preamp device characterisation: pfet_01v8 with its well at the source, res_high_po
.include corner.spice
.param length=1 vsd=0.8

* pfet: source and well at vdd, drain held vsd below, gate swept
vs s 0 {vdd}
vd d 0 {vdd-vsd}
vg s g 0
xm d g s s sky130_fd_pr__pfet_01v8 W=100 L=length nf=4 ad=7.5 as=7.5 pd=54 ps=54

* flicker: 2000 um2 device at 10 uA, as in the input pairs; the diode's noise is shunted by cbias
vs2 s2 0 {vdd}
i2 g2 0 10u
xm2 g2 g2 s2 s2 sky130_fd_pr__pfet_01v8 W=800 L=2.5 nf=16 ad=15 as=15 pd=120 ps=120
riso g2 gq 1g noisy=0
cbias gq s2 1
vin g3 gq dc 0 ac 1
xm3 d3 g3 s2 s2 sky130_fd_pr__pfet_01v8 W=800 L=2.5 nf=16 ad=15 as=15 pd=120 ps=120
rload d3 bottom 20k noisy=0
vbottom bottom 0 {vdd-0.8}

* res_high_po at two lengths and two widths
vr r 0 0.5
xr1 r 0 0 sky130_fd_pr__res_high_po W=1.41 L=100
xr2 r2 0 0 sky130_fd_pr__res_high_po W=1.41 L=200
xr3 r3 0 0 sky130_fd_pr__res_high_po W=5.73 L=100
xr4 r4 0 0 sky130_fd_pr__res_high_po W=5.73 L=200
vr2 r2 0 0.5
vr3 r3 0 0.5
vr4 r4 0 0.5

.control
set num_threads=1
foreach size 0.5 1 2 4
  alterparam length = $size
  reset
  dc vg 0 1.8 2m
  let id = -i(vs)
  let gm = deriv(id)
  wrdata transfer_{$size}.txt id gm
end
alterparam length = 1
foreach drop 0.2 0.3 0.5 0.8
  alterparam vsd = $drop
  foreach size 0.5 1 2 4
    alterparam length = $size
    reset
    dc vg 0 1.8 2m
    let id = -i(vs)
    wrdata early_{$drop}_{$size}.txt id
  end
end
op
let r_141_100 = 0.5 / abs(i(vr))
let r_141_200 = 0.5 / abs(i(vr2))
let r_573_100 = 0.5 / abs(i(vr3))
let r_573_200 = 0.5 / abs(i(vr4))
print r_141_100 r_141_200 r_573_100 r_573_200
noise v(d3) vin dec 10 10 100k
setplot previous
wrdata flicker.txt inoise_spectrum
noise v(d3) vin dec 20 100 10k
let pair_input_uv = inoise_total * 1e6
print pair_input_uv
.endc
.end
