#!/bin/sh
# Runs the servo block testbench at one corner: tt, ss (1.62 V, 0 C) or ff (1.98 V, 70 C).
set -e
corner=${1:-tt}
case $corner in
  tt) lib=tt; temp=27; supply=1.8; ptat=1 ;;
  ss) lib=ss; temp=0; supply=1.62; ptat=0.834 ;;
  ff) lib=ff; temp=70; supply=1.98; ptat=1.236 ;;
esac
mkdir -p build/blocks
sed -e "s/combined\/sky130.lib.spice tt/combined\/sky130.lib.spice $lib/" -e "s/^.temp 27/.temp $temp/" \
    -e "s/supply=1.8 ptat=1 logic=1.8/supply=$supply ptat=$ptat logic=$supply/" \
    -e "s/fast_level=1.8/fast_level=$supply/g" -e "s/pd_level=1.8/pd_level=$supply/g" \
    benches/blocks/servo_tb.spice > build/blocks/servo_tb_$corner.spice
ngspice -b build/blocks/servo_tb_$corner.spice > build/blocks/servo_tb_$corner.log 2>&1
grep -E "^[a-z_0-9]+ *= |^v\(|stepping failed" build/blocks/servo_tb_$corner.log
