palmic-preamp stage 3 headroom: every device's V_SD against max(V_DSsat + 50 mV, 4 U_T) over the swing at rated levels
* Run by make headroom, which writes header.spice and cells.spice into the run folder.
.include header.spice
.include cells.spice
.include drivers.spice
.include ../../../../spice/palmic_preamp.spice
.param level=1.5m

vsup vdd 0 {vdd}
xdut vdd 0 in_mic in_pzo out sel range g3 g2 g1 g0 pd fast palmic_preamp
xload out 0 load
vlsel lsel 0 0
xdsel lsel sel driver
vlpd lpd 0 0
xdpd lpd pd driver
vlfast lfast 0 0
xdfast lfast fast driver
vemf emf 0 dc 0 sin(0 {level*sqrt(2)} 1k 0 0 0)
xmic emf in_mic 0 electret
vemf_pzo emf_pzo 0 0
xpzo emf_pzo in_pzo 0 piezo

* codes 31 and 15 at the THD rows' levels, code 0 at 35 mV and code 8 at 10 mV
.control
set num_threads=1
foreach code 31 15 8 0
  if $code = 31
    alterparam level = 1.5m
  end
  if $code = 15
    alterparam level = 15m
  end
  if $code = 8
    alterparam level = 10m
  end
  if $code = 0
    alterparam level = 35m
  end
  reset
  op
  let code = $code
  let supply = v(vdd)
  alter vlg0 dc = (code - 2 * floor(code / 2)) * supply
  alter vlg1 dc = (floor(code / 2) - 2 * floor(code / 4)) * supply
  alter vlg2 dc = (floor(code / 4) - 2 * floor(code / 8)) * supply
  alter vlg3 dc = (floor(code / 8) - 2 * floor(code / 16)) * supply
  alter vlrange dc = floor(code / 16) * supply
  op
  let ut4 = 4 * 8.617e-5 * (273.15 + $temp)
  echo "code $code quiescent: out $&v(out) pair drain $&v(xdut.xs3.drain_p) t3a $&v(xdut.t3a) t3c $&v(xdut.t3c) o2 $&v(xdut.o2p) b3 $&v(xdut.xs3.b3) mirror $&v(xdut.xs3.mirror) 4 U_T $&ut4"
  echo "code $code vdsat: pair_c $&@m.xdut.xs3.xm2c.msky130_fd_pr__pfet_01v8[vdsat] pair_a $&@m.xdut.xs3.xm2a.msky130_fd_pr__pfet_01v8[vdsat] cascode $&@m.xdut.xs3.xm4.msky130_fd_pr__pfet_01v8[vdsat] mirror_top $&@m.xdut.xs3.xm6c.msky130_fd_pr__nfet_01v8[vdsat] mirror_bottom $&@m.xdut.xs3.xm6.msky130_fd_pr__nfet_01v8[vdsat] tail_top_c $&@m.xdut.xdac.xm32c.msky130_fd_pr__pfet_01v8[vdsat] tail_top_a $&@m.xdut.xdac.xm30c.msky130_fd_pr__pfet_01v8[vdsat]"
  tran 2u 6m 0 2u
  let pair_c = v(xdut.t3c) - v(xdut.xs3.drain_p)
  let pair_a = v(xdut.t3a) - v(xdut.xs3.drain_p)
  let cascode = v(xdut.xs3.drain_p) - v(out)
  let cascode_n = v(xdut.xs3.drain_n) - v(xdut.xs3.mirror)
  let mirror_top = v(out) - v(xdut.xs3.ox)
  let mirror_bottom = v(xdut.xs3.ox)
  let tail_top_c = v(xdut.xdac.x_32) - v(xdut.t3c)
  let tail_bottom_c = v(vdd) - v(xdut.xdac.x_32)
  let tail_top_a = v(xdut.xdac.x_30) - v(xdut.t3a)
  let tail_bottom_a = v(vdd) - v(xdut.xdac.x_30)
  meas tran min_pair_c min pair_c from=2m to=6m
  meas tran min_pair_a min pair_a from=2m to=6m
  meas tran min_cascode min cascode from=2m to=6m
  meas tran min_cascode_n min cascode_n from=2m to=6m
  meas tran min_mirror_top min mirror_top from=2m to=6m
  meas tran min_mirror_bottom min mirror_bottom from=2m to=6m
  meas tran min_tail_top_c min tail_top_c from=2m to=6m
  meas tran min_tail_bottom_c min tail_bottom_c from=2m to=6m
  meas tran min_tail_top_a min tail_top_a from=2m to=6m
  meas tran min_tail_bottom_a min tail_bottom_a from=2m to=6m
  meas tran out_low min v(out) from=2m to=6m
  meas tran out_high max v(out) from=2m to=6m
  echo "code $code swing: out $&out_low to $&out_high; least V_SD: pair_c $&min_pair_c pair_a $&min_pair_a cascode $&min_cascode cascode_n $&min_cascode_n mirror_top $&min_mirror_top mirror_bottom $&min_mirror_bottom tail_top_c $&min_tail_top_c tail_bottom_c $&min_tail_bottom_c tail_top_a $&min_tail_top_a tail_bottom_a $&min_tail_bottom_a"
end
.endc
.end
