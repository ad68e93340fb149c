#!/bin/sh
# Writes a block testbench header for one corner: header.sh CORNER SEED [MISMATCH] > header.spice
# CORNER is a signoff corner (tt_1v80_27c, ss_1v62_0c, ff_1v98_70c) or a crossing (ff_1v62_70c,
# ss_1v62_70c); MISMATCH 1 switches on the kit's mismatch.
set -e
corner=$1
seed=${2:-1}
mismatch=${3:-0}
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
case $corner in
  tt_1v80_27c) process=tt vdd=1.8 temp=27 res=nom cap=nom rescap=res_typical__cap_typical ;;
  ss_1v62_0c) process=ss vdd=1.62 temp=0 res=high cap=high rescap=res_high__cap_high ;;
  ff_1v98_70c) process=ff vdd=1.98 temp=70 res=low cap=low rescap=res_low__cap_low ;;
  ff_1v62_70c) process=ff vdd=1.62 temp=70 res=low cap=low rescap=res_low__cap_low ;;
  ss_1v62_70c) process=ss vdd=1.62 temp=70 res=high cap=high rescap=res_high__cap_high ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac
cat <<END
* $corner, seed $seed, mismatch $mismatch
.param MC_MM_SWITCH=$mismatch MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $kit/continuous/parameters_fet_$process.spice
.include $kit/continuous/parameters_res_$res.spice
.include $kit/continuous/parameters_cap_$cap.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$process.spice
.include $kit/corners/$process/specialized_cells.spice
.include $kit/rescap/$rescap.spice
.include $kit/rescap/${rescap}__lin.spice
.option seed=$seed gmin=1e-15
.temp $temp
.param vdd=$vdd
END
