* palmic-preamp model check: the transistor chain's gain from the electret's pin at 1 kHz, every code
.include ../harness.spice
.include inputs.spice

vemf_mic emf_mic 0 dc 0 ac 1
vemf_pzo emf_pzo 0 dc 0 ac 0
xmic emf_mic in_mic 0 electret
xpzo emf_pzo in_pzo 0 piezo

* Skip ngspice's first Newton pass, which never converges on the whole chain from its junction
* guesses (every operating point here comes from gmin stepping). KLU is faster here, and the deck
* has no noise analysis, which KLU would break.
.options klu noopiter

.control
set num_threads=1
save v(out) v(in_mic)
let supply = @vsup[dc]
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let code = $step
  alter vlg0 dc = (code - 2 * floor(code / 2)) * const.supply
  alter vlg1 dc = (floor(code / 2) - 2 * floor(code / 4)) * const.supply
  alter vlg2 dc = (floor(code / 4) - 2 * floor(code / 8)) * const.supply
  alter vlg3 dc = (floor(code / 8) - 2 * floor(code / 16)) * const.supply
  alter vlrange dc = floor(code / 16) * const.supply
  ac lin 1 1k 1k
  let gain_db = db(v(out) / v(in_mic))
  wrdata chain_{$step}.txt gain_db
end
.endc
