* palmic-preamp model fit: stage gains per input, range and code, poles and servo corners
.include ../harness.spice
.include inputs.spice

vemf_mic emf_mic 0 dc 0 ac 1
vemf_pzo emf_pzo 0 dc 0 ac 0
xmic emf_mic in_mic 0 electret
xpzo emf_pzo in_pzo 0 piezo

* servo stimulus into stage 2's outputs, off until altered
iinjp 0 xdut.o2p dc 0 ac 0
iinjn xdut.o2n 0 dc 0 ac 0

* a second load alone, for its impedance
iload 0 lout dc 16u ac 1u
xload2 lout 0 load

.control
set num_threads=1
save v(out) v(in_mic) v(in_pzo) v(vdd) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(lout)
op
let supply = v(vdd)

* range 1 over every stage 3 code, then range 0 at both ends, then the piezo
foreach step 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 0 15 116
  if $step = 116
    let code = 16
    alter vlsel dc = op1.supply
    alter vemf_mic ac = 0
    alter vemf_pzo ac = 1
  else
    let code = $step
  end
  alter vlg0 dc = (code - 2 * floor(code / 2)) * op1.supply
  alter vlg1 dc = (floor(code / 2) - 2 * floor(code / 4)) * op1.supply
  alter vlg2 dc = (floor(code / 4) - 2 * floor(code / 8)) * op1.supply
  alter vlg3 dc = (floor(code / 8) - 2 * floor(code / 16)) * op1.supply
  alter vlrange dc = floor(code / 16) * op1.supply
  op
  let out_dc = v(out)
  echo "out_dc_$step = $&out_dc"
  if $step = 31
    ac dec 10 1k 1meg
  else
    ac lin 1 1k 1k
  end
  let stage1 = v(xdut.o1p) - v(xdut.o1n)
  let stage2 = v(xdut.o2p) - v(xdut.o2n)
  wrdata stage_{$step}.txt v(in_mic) v(in_pzo) stage1 stage2 v(out) v(lout)
end

* servo corners at code 31 from a current into stage 2's outputs, normal then fast-settle
alter vlsel dc = 0
alter vemf_pzo ac = 0
alter iinjp ac = 0.5n
alter iinjn ac = 0.5n
foreach mode 0 1
  alter vlfast dc = $mode * op1.supply
  op
  ac dec 20 0.3 1meg
  let stage2 = v(xdut.o2p) - v(xdut.o2n)
  wrdata servo_{$mode}.txt stage2
end
.endc
