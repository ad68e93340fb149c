palmic-preamp gain: .ac at every code from each input
.include harness.spice
.param vdd=1.8 code=0

vlsel lsel 0 0
xdsel lsel sel driver
vlpd lpd 0 0
xdpd lpd pd driver
vlfast lfast 0 0
xdfast lfast fast driver

vemf_mic emf_mic 0 dc 0 ac 1
vemf_pzo emf_pzo 0 dc 0 ac 0
xmic emf_mic in_mic 0 electret
xpzo emf_pzo in_pzo 0 piezo

* the code and select sources are altered in place between sweeps
.control
set num_threads=1

* Every operating point of this deck needs gmin stepping, which starts from zero whatever the
* first Newton attempt left, so that attempt is skipped. KLU factors the matrix faster than the
* default solver and gives the same gains to 1e-6 dB.
option noopiter klu
save v(out) v(in_mic) v(in_pzo)
* the supply's value from its source, before any analysis, so that no operating point is spent on it
let supply = @vsup[dc]
foreach input 0 1
  if $input = 1
    alter vlsel dc = const.supply
    alter vemf_mic ac = 0
    alter vemf_pzo ac = 1
  end
  foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let code = $step
    let bit0 = code - 2 * floor(code / 2)
    let bit1 = floor(code / 2) - 2 * floor(code / 4)
    let bit2 = floor(code / 4) - 2 * floor(code / 8)
    let bit3 = floor(code / 8) - 2 * floor(code / 16)
    let bit4 = floor(code / 16)
    alter vlg0 dc = bit0 * const.supply
    alter vlg1 dc = bit1 * const.supply
    alter vlg2 dc = bit2 * const.supply
    alter vlg3 dc = bit3 * const.supply
    alter vlrange dc = bit4 * const.supply
    * six points a decade from 1 Hz put 1 kHz on the sweep; the band edges come from a spline
    ac dec 6 1 1meg
    if $input = 0
      let from_pin = db(v(out) / v(in_mic))
    else
      let from_pin = db(v(out) / v(in_pzo))
    end
    let from_source = db(v(out))
    wrdata ac_{$input}_{$step}.txt from_pin from_source
  end
end
.endc
.end
