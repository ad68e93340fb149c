palmic-preamp chain gain at 1 kHz, every code and both inputs, servo replaced by an ideal DC null
* Run by make blocks, which writes header.spice and cells.spice into the run folder.
.include header.spice
.include cells.spice
.include drivers.spice

vsup vdd 0 {vdd}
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

* the chain, with ammeters in the reference and tail lines
xbias vdd 0 pd ib_ref bias_ref
vib ib_ref ib 0
xdac vdd 0 pd fast sel range g3 g2 g1 g0 ib t1m_d t1p t2_d t2bp_d t2bp_d c2p c2n t3a_d t3b_d t3c_d t3d_d is k2 rep out gain_dac
vt1m t1m_d t1m 0
vt2 t2_d t2 0
vt2b t2bp_d t2b 0
vt3a t3a_d t3a 0
vt3b t3b_d t3b 0
vt3c t3c_d t3c 0
vt3d t3d_d t3d 0
xin vdd 0 in_mic in_pzo t1m t1p fast sel o1p o1n input_stage
xs2 vdd 0 o1p o1n t2 t2b c2p c2n k2 o2p o2n gm_stage2
xs3 vdd 0 o2p o2n t3a t3b t3c t3d rep out gm_stage3
xload out 0 load

* servo stand-in: the servo's 1 uA, and a DC-only null of o2 that is open at 1 kHz
xsis is is vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
enull err 0 o2p o2n 1
lnull err errf 1e6
rnull errf 0 1
gnullp o2p 0 errf 0 10m
gnulln o2n 0 errf 0 -10m

.control
set num_threads=1
save v(vdd) v(out) v(in_mic) v(in_pzo) v(t3a) v(t3c) v(o2p) v(o2n) i(vib) i(vt1m) i(vt2) i(vt2b) i(vt3a) i(vt3b) i(vt3c) i(vt3d)
op
let supply = v(vdd)
set high = "$&supply"
foreach input 0 1
  if $input = 1
    alter vlsel dc = $high
    alter vemf_mic ac = 0
    alter vemf_pzo ac = 1
  end
  set previous = none
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    alter vlg0 dc = ($code % 2) * $high
    alter vlg1 dc = (floor($code / 2) % 2) * $high
    alter vlg2 dc = (floor($code / 4) % 2) * $high
    alter vlg3 dc = (floor($code / 8) % 2) * $high
    alter vlrange dc = floor($code / 16) * $high
    op
    let ib_ua = i(vib) * 1e6
    let t3_ua = (i(vt3c) + i(vt3d)) * 1e6
    let t3b_ua = (i(vt3a) + i(vt3b)) * 1e6
    let t2_ua = (i(vt2) + i(vt2b)) * 1e6
    let t1_ua = i(vt1m) * 1e6
    let node_t3 = v(t3c)
    let node_t3b = v(t3a)
    echo "tails $input $code ib $&ib_ua t1m $&t1_ua t2 $&t2_ua t3 $&t3_ua t3b $&t3b_ua at $&node_t3 $&node_t3b"
    ac lin 1 1k 1k
    if $input = 0
      let g = db(v(out) / v(in_mic))
    else
      let g = db(v(out) / v(in_pzo))
    end
    let error = g + 6 - 1.5 * $code
    echo "gain $input $code $&g error $&error"
  end
end
.endc
.end
