* palmic-preamp wake: settled values with pd and fast held low, on the electret and then the piezo input
.include wake_circuit.spice
* the tone's peak from wake_circuit.spice, for the settled amplitude below
.csparam tone_amp={amp}

vclk lclk 0 0
vpdseq pdseq 0 0
vfastseq fastseq 0 0
vreadyseq readyseq 0 0
ven len 0 0

* every operating point here goes through gmin stepping, as in the gain bench
.control
set num_threads=1
option noopiter klu
alter vpdforce dc=0
alter vfastforce dc=0
op
let supply = v(vdd)
foreach sel 0 1
  if $sel = 1
    alter voffset dc = op1.supply
    op
  end
  let settled_dc = v(out)
  print settled_dc
  ac lin 11 1k 2k
  let settled_amp = mag(v(out)[10]) * tone_amp
  let gain_from_mic = db(v(out)[0] / v(in_mic)[0])
  let gain_from_pzo = db(v(out)[0] / v(in_pzo)[0])
  print settled_amp gain_from_mic gain_from_pzo
end
.endc
