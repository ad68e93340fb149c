palmic-preamp noise: input-referred noise at code 31 from the electret, its impedance noiseless
.include harness.spice
.param vdd=1.8 code=31

vlsel lsel 0 0
xdsel lsel sel driver
vlpd lpd 0 0
xdpd lpd pd driver
vlfast lfast 0 0
xdfast lfast fast driver

vemf emf 0 dc 0 ac 1
xmic emf in_mic 0 electret_quiet
vemf_pzo emf_pzo 0 0
xpzo emf_pzo in_pzo 0 piezo

.control
set num_threads=1
* a summary interval longer than the sweep keeps every part's integrated noise without printing it
noise v(out) vemf dec 40 100 10k 1000
setplot noise2
let input_uv = inoise_total * 1e6
let output_uv = onoise_total * 1e6
print input_uv output_uv
print all > noise_parts.txt

* the input density for the datasheet, from a second run that keeps every point
noise v(out) vemf dec 10 10 100k
setplot noise3
wrdata noise_density.txt inoise_spectrum
.endc
.end
