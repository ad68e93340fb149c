palmic-preamp gain: .ac at every code from each input
.include harness.spice
.param vdd=1.8 sel=0

vlsel lsel 0 {vdd*sel}
xdsel lsel sel driver
vlpd lpd 0 0
xdpd lpd pd driver
vlfast lfast 0 0
xdfast lfast fast driver

vemf_mic emf_mic 0 dc 0 ac {1-sel}
vemf_pzo emf_pzo 0 dc 0 ac {sel}
xmic emf_mic in_mic 0 electret
xpzo emf_pzo in_pzo 0 piezo

.control
set num_threads=1
save v(out) v(in_mic) v(in_pzo)
foreach input 0 1
  foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    alterparam sel = $input
    alterparam code = $step
    reset
    ac dec 20 5 1meg
    if $input = 0
      let from_pin = db(v(out) / v(in_mic))
    else
      let from_pin = db(v(out) / v(in_pzo))
    end
    let from_source = db(v(out))
    wrdata ac_{$input}_{$step}.txt from_pin from_source
    destroy all
  end
end
.endc
.end
