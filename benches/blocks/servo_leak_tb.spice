servo block testbench with the divider junction leakage doubled

.subckt servo vdd vss pd fast o2p o2n is
.include build/servo.spice
.ends

.subckt gm_stage2 vdd vss o1p o1n t2 t2bp t2bn c2p c2n k2 o2p o2n
.include build/gm_stage2.spice
.ends

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 70
.option gmin=1e-15
.param supply=1.98 ptat=1.236 logic=1.98 offset_o1=1.78m fast_level=1.98 pd_level=0

Vdd vdd 0 {supply}
Vbench vdd_bench 0 {supply}
Vservo vdd vdd_servo 0

* range 0 pair tail, off in these runs
Rt2bp t2bp vdd 1g
Rt2bn t2bn vdd 1g

* gain_dac stand-in: stage 2 in range 1, servo bias sunk by an nfet mirror
It2 bias_t2 0 {10u*ptat}
XMd1 bias_t2 bias_t2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMo1 t2 bias_t2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMo2 c2p vdd_bench vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMo3 c2n vdd_bench vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Ik2 bias_k2 0 {5u*ptat}
XMd4 bias_k2 bias_k2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMo4 k2 bias_k2 vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* the servo bias is off while pd is high in the transient, as the DAC turns it off
Iis vdd_bench bias_is dc {1u*ptat} pwl(0 0 20u 0 21u {1u*ptat})
XMd5 bias_is bias_is 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMo5 is bias_is 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stage 1 outputs behind R_L1, with an input offset that gives about 20 mV at o2
Vcm cm 0 {0.31*ptat}
Vinp inp cm dc {offset_o1/2} ac 0
Vinn cm inn dc {offset_o1/2} ac 0
Rinp inp o1p 16.1k
Rinn inn o1n 16.1k

X2 vdd 0 o1p o1n t2 t2b c2p c2n k2 o2p o2n gm_stage2

* stage 3 input pair at its largest tail as the load
I3 s3 0 {-30.5u*ptat}
XM3p d3p o2p s3 s3 sky130_fd_pr__pfet_01v8 L=1 W=500 nf=25 ad=72 as=75 pd=1015 ps=1055
XM3n d3n o2n s3 s3 sky130_fd_pr__pfet_01v8 L=1 W=500 nf=25 ad=72 as=75 pd=1015 ps=1055
R3p d3p 0 50k
R3n d3n 0 50k

* loop break: series sources at the servo pins, zero at DC
Vbreakp o2p servo_p dc 0 ac 0
Vbreakn o2n servo_n dc 0 ac 0

* logic drivers
Vpd pd_src 0 dc {pd_level} pwl(0 {logic} 20u {logic} 20.01u 0)
Vfast fast_src 0 dc {fast_level} pwl(0 {logic} 280u {logic} 280.01u 0)
Rpd pd_src pd 1k
Rfast fast_src fast 1k

X1 vdd_servo 0 pd fast servo_p servo_n is out rep g3 g2 servo

* leakage probe, open unless altered: x held, servo inputs shorted
Vhold hold_node 0 0.3
Rhold hold_node x1.x 1e18
Rshort servo_p servo_n 1e18

* divider junctions doubled
* Every junction of the stacks, their diodes and the pfet mirror gets a second device on the same
* node whose drain has the junction's area and whose source has none. Drain and source are tied,
* so its channel carries nothing and only that junction leaks.
XLMDA31d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA30d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA29d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA28d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA27d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA26d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA25d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA24d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA23d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA22d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA21d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA20d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA19d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA18d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA17d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA16d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA15d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA14d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA13d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA12d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA11d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA10d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA9d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA8d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA7d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA6d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA5d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA4d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA3d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA2d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA1d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDA0d x1.y1 0 x1.y1 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXA7d x1.sa[7] 0 x1.sa[7] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXA7s x1.sa[6] 0 x1.sa[6] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXA6d x1.sa[6] 0 x1.sa[6] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXA6s x1.sa[5] 0 x1.sa[5] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXA5d x1.sa[5] 0 x1.sa[5] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXA5s x1.sa[4] 0 x1.sa[4] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXA4d x1.sa[4] 0 x1.sa[4] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXA4s x1.sa[3] 0 x1.sa[3] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXA3d x1.sa[3] 0 x1.sa[3] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXA3s x1.sa[2] 0 x1.sa[2] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXA2d x1.sa[2] 0 x1.sa[2] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXA2s x1.sa[1] 0 x1.sa[1] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXA1d x1.sa[1] 0 x1.sa[1] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXA1s x1.sa[0] 0 x1.sa[0] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXA0d x1.sa[0] 0 x1.sa[0] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXCAd x1.x 0 x1.x 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0 pd=4.58 ps=0
XLMXCAs x1.sa[7] 0 x1.sa[7] 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0 pd=4.58 ps=0
XLMDB31d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB30d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB29d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB28d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB27d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB26d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB25d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB24d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB23d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB22d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB21d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB20d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB19d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB18d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB17d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB16d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB15d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB14d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB13d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB12d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB11d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB10d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB9d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB8d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB7d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB6d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB5d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB4d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB3d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB2d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB1d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMDB0d x1.y2 0 x1.y2 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXB7d x1.sb[7] 0 x1.sb[7] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXB7s x1.sb[6] 0 x1.sb[6] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXB6d x1.sb[6] 0 x1.sb[6] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXB6s x1.sb[5] 0 x1.sb[5] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXB5d x1.sb[5] 0 x1.sb[5] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXB5s x1.sb[4] 0 x1.sb[4] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXB4d x1.sb[4] 0 x1.sb[4] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXB4s x1.sb[3] 0 x1.sb[3] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXB3d x1.sb[3] 0 x1.sb[3] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXB3s x1.sb[2] 0 x1.sb[2] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXB2d x1.sb[2] 0 x1.sb[2] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXB2s x1.sb[1] 0 x1.sb[1] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXB1d x1.sb[1] 0 x1.sb[1] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXB1s x1.sb[0] 0 x1.sb[0] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXB0d x1.sb[0] 0 x1.sb[0] 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0 pd=1.58 ps=0
XLMXCBd x1.f 0 x1.f 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0 pd=4.58 ps=0
XLMXCBs x1.sb[7] 0 x1.sb[7] 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0 pd=4.58 ps=0
XLMF1d x1.fc1 vdd_servo x1.fc1 vdd_servo sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0 pd=1.42 ps=0
XLMFC1d x1.f vdd_servo x1.f vdd_servo sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0 pd=1.42 ps=0
XLMFC1s x1.fc1 vdd_servo x1.fc1 vdd_servo sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0 pd=1.42 ps=0
XLMF2d x1.fc vdd_servo x1.fc vdd_servo sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0 pd=1.42 ps=0
XLMFCd x1.x vdd_servo x1.x vdd_servo sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0 pd=1.42 ps=0
XLMFCs x1.fc vdd_servo x1.fc vdd_servo sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0 pd=1.42 ps=0

.control
set num_threads=1
set noaskquit
op
let null_fast_uv = (v(o2p) - v(o2n)) * 1e6
print null_fast_uv
alterparam fast_level=0
reset
op
let null_normal_uv = (v(o2p) - v(o2n)) * 1e6
let null_shift_uv = null_normal_uv - op1.null_fast_uv
print null_normal_uv null_shift_uv
alter Vhold dc = v(x1.x)
alter Rhold = 1m
alter Rshort = 1m
op
let leak_pa = i(Vhold) * 1e12
print leak_pa
.endc

.end
