gain_dac block testbench, with bias_ref, whose core closes through the DAC input diode
* Run by make blocks DECK=gain_dac_tb CORNER=..., which writes header.spice and cells.spice.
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

xbias vdd 0 pd ib_ref bias_ref
vib ib_ref ib 0
xdac vdd 0 pd fast sel range g3 g2 g1 g0 ib t1m t1p t2 t2b t2b c2p c2n t3a t3b t3c t3d is k2 rep io gain_dac
vio io 0 0.5

* tails held at their code 31 levels at tt; the compliance runs move them
.param node_t1=0.95 node_t2=1.25 node_t3=1.3
vt1m t1m 0 {node_t1}
vt1p t1p 0 {node_t1}
vt2 t2 0 {node_t2}
vt2b t2b 0 {node_t2}
vt3 t3c 0 {node_t3}
vt3b t3a 0 {node_t3}
vt3x t3b 0 {node_t3}
vt3y t3d 0 {node_t3}
vc2p c2p 0 0.4
vc2n c2n 0 0.4
vk2 k2 0 0.6
vrep rep 0 0.56
vis vdd is 0.6

.control
set num_threads=1
op
let supply = v(vdd)
set high = "$&supply"

* every stage 3 code, against 2.57 uA x 1.1885^code at tt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vlg0 dc = ($code % 2) * $high
  alter vlg1 dc = (floor($code / 2) % 2) * $high
  alter vlg2 dc = (floor($code / 4) % 2) * $high
  alter vlg3 dc = floor($code / 8) * $high
  op
  let tail_ua = (i(vt3) + i(vt3b) + i(vt3x) + i(vt3y)) * 1e6
  let per_ib = tail_ua / (i(vib) * 1e6)
  let weight_db = 20 * log10(per_ib / (5.143 * 1.1885 ^ $code))
  echo "code $code tail_ua = $&tail_ua per_ib = $&per_ib against_ratio_db = $&weight_db"
end

* fixed outputs at code 15, range 1 and range 0
foreach r 1 0
  alter vlrange dc = $r * $high
  op
  let ib_ua = i(vib) * 1e6
  let t1m_per_ib = i(vt1m) / i(vib)
  let t2_per_ib = i(vt2) / i(vib)
  let t2b_per_ib = i(vt2b) / i(vib)
  let c2p_per_ib = i(vc2p) / i(vib)
  let is_per_ib = i(vis) / i(vib)
  let k2_per_ib = i(vk2) / i(vib)
  let rep_per_ib = i(vrep) / i(vib)
  let dac_ua = -i(vsup) * 1e6
  echo "range $r ib_ua = $&ib_ua t1m = $&t1m_per_ib t2 = $&t2_per_ib t2b = $&t2b_per_ib c2p = $&c2p_per_ib"
  echo "range $r is = $&is_per_ib k2 = $&k2_per_ib rep = $&rep_per_ib supply_ua = $&dac_ua"
end

* compliance at code 15: tail current at each V_SD against its value at the code 31 level
alter vlrange dc = $high
foreach vsd 0.2 0.25 0.3 0.4 0.5 0.6 0.8
  alter vt3 dc = $high - $vsd
  alter vt2 dc = $high - $vsd
  alter vt1m dc = $high - $vsd
  op
  let t3_ua = i(vt3) * 1e6
  let t2_ua = i(vt2) * 1e6
  let t1_ua = i(vt1m) * 1e6
  echo "vsd $vsd t3_ua = $&t3_ua t2_ua = $&t2_ua t1m_ua = $&t1_ua"
end
.endc
.end
