Design
======

palmic-preamp amplifies an electret microphone or a piezo pickup by -6 dB to 40.5 dB in 32 steps
of 1.5 dB. Three PMOS transconductance stages are loaded by res_high_po resistors, and the gain of
each is set by its tail current. Every tail is a device ratio of the reference current of a PMOS
beta-multiplier, I_ref = n U_T ln K / R_ref, so a stage's g_m = I_D / (n U_T) is a device ratio
times ln K / R_ref, and its gain is a device ratio times a resistor ratio. This holds while the
stage devices and the reference core share the device type, the well connection (well at source)
and the region of operation, which here is the g_m/I_D plateau of pfet_01v8 described in *Devices*.

Chain at typical
----------------

The code is 16 range + gain[3:0] and the nominal gain is -6 dB + 1.5 dB code. All figures are at
tt, 1.8 V, 27 C, where n U_T is 57 mV on the plateau. Block figures come from the block benches in
benches/blocks, run on the schematics at tt; chain figures come from the signoff run recorded in
the README.

.. csv-table::
   :header: Stage, Tail, Load, Gain, Output DC

   bias_ref, "I_ref = 0.5 uA, K = 8", "R_ref = 237 kOhm", "", ""
   1 input_stage, "20 uA, selected pair only", "R_s = 5.74 kOhm per device (g_m R_s = 1), R_L1 = 15.8 kOhm, foot R_F = 7.5 kOhm", "+2.7 dB", "0.31 V"
   2 gm_stage2, "10 uA (range 1) or 2.5 uA into a quarter-size pair on a quarter of o1 (range 0)", "R_L2 = 141 kOhm, 2.5 uA bled per side", "+21.5 dB / -2.6 dB", "0.35 V"
   3 gm_stage3, "t3a to t3d, one pair each, 1.2 uA to 16 uA in all", "nfet mirror into R_G = 50 kOhm and 5 pF, outside the IP", "about -5.8 dB to +16.6 dB", "held at rep = io R_G, 0.53 V"

A resistor-loaded stage drops A n U_T on its load, so with n U_T = 57 mV the gain per stage is
bounded by the headroom of the next stage's input. Stage 1 therefore has about 3 dB, stage 2 keeps
its 21 dB on loads that carry only half of its current (nfet sinks bleed the rest), and stage 3
carries the fine steps with at most 17 dB. Stage 3 is the exception to the rule: its load current
is io, set apart from the tail, and the servo holds out at a replica of io R_G, so out sits at the
same level at every code.

Input stage
-----------

Each input enters through 500 Ohm of res_generic_po to a node that carries diode-connected nfet and
pfet clamps to the rails and its bias resistor to vss: 100 kOhm on in_mic, so that the electret's
leakage through its coupling capacitor (up to 50 pA) moves the input by only 5 uV, and 1 MOhm on
in_pzo, which with the 4.7 nF piezo gives 34 Hz. A series nfet (about 190 Ohm) then reaches the
pair's gate. While fast is high the series switch opens and a second nfet shorts the gate side to
vss, so the source sees its bias resistor in both modes and no part of the tone is stored on its
coupling capacitor. The deselected input is muted the same way at all times (sel picks which input's
switches follow fast), because its pair's source floats with its tail off and would otherwise drift
and couple into the pin through the pair's gate capacitance.

The two degenerated pairs (W = 820 um, L = 2.5 um, 0.03 uA per square at 10 uA each) share the
loads. The deselected pair's tail is zero. R_s is 5.74 kOhm, so g_m R_s = 1 and the stage is
linear enough for 35 mV. The loads sit on a shared foot resistor of 7.5 kOhm, which lifts the
output common mode by 0.15 V without touching the differential gain, because stage 2's cascodes
need their pair's gates above vss.

Gain stages
-----------

Stage 2 has two pairs on the same cascodes and loads. In range 1 the large pair (W = 600 um,
L = 3.5 um) carries 10 uA. In range 0 a pair of a quarter of its size runs on a quarter of its tail
(the DAC's two 4-unit outputs, joined as t2b), so both pairs run at the same density and the small
pair's g_m is a quarter of the large one's. Its gates do not take o1 itself but a quarter of it,
from a string of eight equal 200 kOhm res_high_po segments across o1p and o1n with taps at 3/8 and
5/8. The range step is therefore 4 (a device ratio) times 4 (a resistor ratio), 24.08 dB, with no
product of a current and a resistor left in it, so it no longer moves with the tail's, g_m/I_D's or
a resistor's own error. The earlier degenerated pair (g_m R_s = 3) moved range 0's gain by 0.75
times any such error, which range 1 did not share, and over mismatch at ss the step from code 15 to
16 fell below 1 dB (see *Design failures*). Over ten mismatch samples at ss 1.62 V 0 C every step now
lies between 1.12 dB and 1.71 dB (rows step_min_mismatch_ss and step_max_mismatch_ss in the signoff run
of revision ebd1567).

The divider keeps range 0's linear range. The small pair sees a quarter of the swing that the
degenerated pair saw at its gates, which is the same fourfold widening: at 35 mV rms on the electret
at code 0 the chain's THD is that of the stretch rows in the README. The string loads each side of
stage 1 with 800 kOhm, 2 % of R_L1, and R_L2 was lengthened from 134 kOhm to 141 kOhm to re-centre
the gain at the three corners together. With the small pair's gate capacitance the divider's pole is
above 150 kHz at ss, so band_high is still set elsewhere.

In range 0 the DAC feeds the complement, 3.75 uA per side, into the loads through their own
cascodes, so the loads carry 5 uA per side in both ranges and stage 2's output common mode does not
follow the range bit. Nfet sinks of 2.5 uA per side, mirrored from the DAC's k2 current, bleed half
of it, which puts the outputs at 0.35 V. The cascodes' gates are at vss; their W/L is four times the
pair's, so their V_SG is lower and the pair keeps about 0.4 V of V_SD.

Stage 3 has four pairs on one pair of cascodes, one pair for each of the DAC's stage 3 tail groups:
t3a (9 units, codes 0 to 7) and t3b (9 units, codes 4 to 7) on pairs of W = 45 um, L = 1.5 um, and
t3c (36 units, codes 8 to 15) and t3d (36 units, codes 12 to 15) on pairs of W = 180 um. Every group
runs at 0.2 units per um of pair, so every pair sees the same density at a given fine code, the
steps between groups are unit ratios, and only the fine bits move the density (by 55/32). The n-side
drain current is turned round by a self-cascoded nfet mirror (W = 32 um, L = 8 um below, W = 256 um,
L = 2 um above) into out, so the whole differential current reaches R_G and
A3 = I_t3 R_G / (2 n U_T): half the tail that a single-ended stage needs for the same gain. At balance
the two halves cancel at out, and io R_G sets out's level. The servo (below) holds out at rep, six
master units in six res_high_po segments of R_G's own size, which is io R_G by construction: 0.53 V
at tt, 0.48 V at ss 0 C and 0.59 V at ff 70 C. Because the servo senses out itself, stage 3's pair
stays balanced and out stays put over mismatch. Over ten samples at ss out moved by at most 0.98 mV
between codes 0, 15, 16 and 31 (row out_step_mismatch, signoff run of revision ebd1567; the old
open-loop level moved by up to 74 mV). The cascode gates sit
at b3, one segment up the same string (0.094 V at tt), so they track out's level. io and the rep
units are self-cascoded like the tails, because an uncascoded io let vdd reach out at -32 dB.

A plain nfet mirror left 0.63 % of second harmonic at code 31 (see *Design failures*): its output's
V_DS follows out while the diode's does not, and that product of signal current and signal voltage
lands at twice the tone. The self-cascode raises the mirror's output resistance and brings the
second harmonic to 0.13 %, and io was raised from 30 to 36 units to keep the mirror's output clear
of its knee at ss. The stage 3 tails come from 15-unit diode of the stage 3 line, twice the old
unit count, since the mirror halves the tail that each code needs.

Headroom of stage 3, from ``make headroom`` at revision df62213 (schematics, nominal
samples). Each cell gives the least V_SD over the swing and, after the slash, the device's need,
max(V_DSsat + 50 mV, 4 U_T), in mV. Codes 31 and 15 carry the THD rows' levels (about 160 mV and
100 mV rms at out), code 8 10 mV and code 0 35 mV rms on the electret.

.. csv-table::
   :header: Corner, Code, out swing (V), Pair, "Cascode, p side", "Cascode, n side", Mirror output, "Tail, output device"

   ss 1.62 V 0 C, 31, 0.30 to 0.73, 162 / 98, 433 / 105, 470 / 105, 185 / 94, 154 / 107
   ss 1.62 V 0 C, 15, 0.38 to 0.65, 170 / 98, 503 / 105, 471 / 105, 262 / 94, 152 / 107
   ss 1.62 V 0 C, 8, 0.49 to 0.54, 210 / 94, 546 / 94, 476 / 94, 392 / 94, 192 / 101
   ss 1.62 V 0 C, 0, 0.49 to 0.54, 267 / 94, 488 / 94, 458 / 94, 404 / 94, 192 / 101
   ff 1.98 V 70 C, 31, 0.40 to 0.85, 188 / 118, 213 / 123, 398 / 123, 244 / 118, 543 / 124
   ff 1.98 V 70 C, 15, 0.49 to 0.77, 195 / 118, 290 / 123, 400 / 123, 330 / 118, 542 / 124
   ff 1.98 V 70 C, 8, 0.60 to 0.65, 243 / 118, 322 / 118, 416 / 118, 472 / 118, 594 / 118
   ff 1.98 V 70 C, 0, 0.60 to 0.65, 310 / 118, 255 / 118, 407 / 118, 486 / 118, 594 / 118

Every saturated device keeps its need over the whole swing; the closest are the t3c tail's output
device at ss (154 mV against 107 mV) and the p-side cascode at ff code 31 (213 mV against 123 mV).
Two devices are not in this table because they do not run saturated by design: the lower device of
each self-cascode (the mirror's, 107 mV at ss and 144 mV at ff code 31 against a V_DSsat of 109 mV
and 161 mV, and the tail's unit devices, 143 mV and 185 mV) works in its linear region as the
degeneration of the device above it, as in the DAC's other self-cascoded copies. The composite holds
its current because its upper device is saturated.

Reference
---------

bias_ref is a PMOS beta-multiplier with K = 8 and R_ref = 237 kOhm. Its core devices are W = 42 um,
L = 6 um (252 um2 each), nine times the first cut's area, because every tail copies this one
current and the chain gain goes as I_t1^0.5 I_t2 I_t3: a 1 % error of ib moves every code by
0.25 dB. The K branch leaves the cell at ib and returns through the DAC's input diode, which closes
the loop, so ib is the core current itself and no copy stage adds its own mismatch. Over 30
fixed-seed mismatch samples at tt ib is 0.500 uA with a standard deviation of 0.54 % and a worst
sample 1.03 % from the mean (``make ib-spread``, before the cascode below).

Every current in the chain, and so out's level io R_G, follows ib, and ib used to follow vdd by about
4 % per volt through the K branch's r_o: its drain sits at the DAC's diode while its source follows
vdd. That alone set vdd's gain to out at -33 dB at code 0, whatever io's own output resistance. The K
branch now has a self-cascode (W = 448 um, L = 0.5 um, 16 times its W/L, well at its own source),
which holds the core devices' V_SD near 0.16 V, and the upper devices of the reference's nfet mirror
and of the DAC's master copies are W = 8 um, L = 8 um, whose drains (pg and pm) follow vdd. vdd's gain to out is now -46.9 dB at worst (ff, code 0, 1 kHz; row vdd_to_out in the signoff run of
revision ebd1567) and -47 dB to -60 dB elsewhere (*Output level and supply rejection*). The cascode moved ln K a little, because the core
devices no longer see unequal V_SD, and stage 2's loads were re-centred for it.

The start-up device copies 1/64 of the core current from the K branch into node s, which carries a
small MIM capacitor, and the kick (an nfet from pg to ib, driven by the NOR of s and pdx) runs until
s reaches the NOR's threshold. In power-down s is reset. A supply dip with pd low does not reset it,
and the sense device drains s only down to the K branch's source node, which follows vdd, so a dip to
0.7 V used to leave s at the NOR's threshold with the kick disarmed (see *Design failures*).

We therefore re-arm the kick from the supply itself. Node m is charged from vdd by a diode-connected
pfet whose well sits at m, so m keeps its charge when vdd falls. Once vdd is a threshold below m, a
pfet of L = 0.15 um, whose threshold at ss 0 C is well below that of L = 0.5 um, lifts node r,
and an nfet on r empties s, so the kick fires when the supply returns. An nfet on ib holds r low
whenever the core carries current, in normal operation and in a dip too shallow to stop the core,
and r is reset in power-down. While vdd is above m these devices carry only leakage, and standby at
ff 1.98 V 70 C went from 0.62 nA to 0.85 nA (current bench, ``signoff sim``, revisions a0243d9 and
aff8b39). The reset device of s was narrowed to W = 0.58 um, so that together with the 0.42 um nfet
that empties s the drain width on s, and with it the kick's length, is the same as before.

Start-up is timed from pd falling (release on a steady supply) or from vdd crossing 1.62 V on its
way up (ramps and dips) until the reference current stays within 10 % of its operating point. The
dips have 1 us edges, 50 us at the bottom and pd low. Figures in us, from the startup bench
(``signoff sim``, schematic, revision aff8b39):

.. csv-table::
   :header: Corner, pd release, "100 us ramp", "10 ms ramp", "dip to 0 V", "dip to 0.7 V"

   tt 1.80 V 27 C, 8.71, 2.63, 0, 8.20, 7.55
   ss 1.62 V 0 C, 19.11, 8.44, 0, 18.38, 16.73
   ff 1.98 V 70 C, 7.92, 0, 0, 7.49, 7.40

At ff the reference still carries 57 nA at the bottom of the 0.7 V dip (under 10 nA at tt and ss), so r
stays low and the reference comes back without the kick.

DAC
---

gain_dac takes ib into an nfet input diode of eight units (0.0625 uA each) and makes a 1.25 uA master
current for a PMOS diode of four units (W = 2 um, L = 8 um, 0.3125 uA each, strong inversion). Every
output is a whole number of those units, so each ratio is a device ratio. The nfet units are
self-cascoded (L = 16 um below, a device of 16 times the W/L above), and so is the stage 3 line, so
every copy sits at its diode's drain voltage. Without that, the copies sat 0.14 V away from their
diodes at ss 0 C and every tail was about 3 % low.

.. csv-table::
   :header: Output, Units, Current at tt, Switched by

   t1m / t1p, 64, 20 uA, "sel and pd"
   t2, 32, 10 uA, "range = 1"
   t2bp / t2bn, 4 each (joined as t2b), 2.5 uA, "range = 0"
   c2p / c2n, 12 each, 3.75 uA, "range = 0"
   k2, 16, 5 uA, pd
   b3 (rep at the top level), "6, self-cascoded", 1.9 uA into rep, pd
   io, "36, self-cascoded", 11.25 uA into out, pd
   is, "16 nfet units", "1 uA, sunk", pd
   t3a, "9 of the stage 3 line", "codes 0 to 7", "g3 = 0"
   t3b, "9 of the stage 3 line", "codes 4 to 7", "g3 = 0, g2 = 1"
   t3c, "36 of the stage 3 line", "codes 8 to 15", "g3 = 1"
   t3d, "36 of the stage 3 line", "codes 12 to 15", "g3 = 1, g2 = 1"

The two fine bits (g1, g0) switch nfet units of 32 + 6 + 8 + 9 (ratios 38/32, 46/32, 55/32) into the
15-unit diode of the stage 3 line; the top devices of that line have W = 4 um per unit at L = 1 um.
The fine weights are close to powers of 1.1885 (38/32 is 1.1875, 46/32 is 1.4375 against 1.4125, 55/32
is 1.719 against 1.679); the larger two are a little high because stage 3's g_m/I_D falls as the fine
code raises the density. The group sizes and fine weights were set from the chain's gain at the
three corners together (see *Design failures*, gain error over the corners). The master and the stage
3 line are filtered by 100 kOhm and 50 kOhm with 10 pF, bypassed while fast is high so that the
tails settle within 10 us of pd falling. In power-down every PMOS gate line is clamped to vdd, the
input diode to vss, and the middle node of every self-cascoded group is held at its rail while the
group is off.

Offset servo
------------

The servo holds out at rep. Its OTA senses out against rep and injects a differential current into
stage 2's outputs, so the whole gain sits inside its loop and both out's level and stage 3's balance
are held over mismatch, whatever stage 1's, stage 2's or stage 3's offset. Sensing o2p against o2n,
as the first design did, nulled o2 only to the OTA's own offset, and stage 3 multiplied that residual
by up to 6.8 at out (the level moved by 76 mV, 1 sigma, at code 31). Now the OTA's offset lands on
out's level once, at every code alike.

The OTA pair (W = 16 um, L = 4 um) runs at one unit, 83 nA, in deep weak inversion, so its V_SG
leaves its tail room above out at ss. The two pair currents are subtracted first, each side carrying
a small rest current from MPQ1 and MPQ2 (1/8 unit), and then divided into the integrating node x: the
sink side by a 32-unit diode against 8 units in series, the source side by 2 units in series and a
4:1 pull-up mirror of 0.42 um x 0.5 um units. The offset goes as the pull-up's ratio error times the
rest current, which is why that current is small, and the pull-up's input keeps four times the
current of its output so that its pole stays above the fast-settle crossover. Over six mismatch
samples at tt the null at out spread by 3 to 8 mV, the same within 1.5 mV at codes 3 and 31 (servo
bench, ``signoff sim`` with six samples, before the last change to the fast capacitor).

Stage 3's gain is inside the loop and doubles from one tail group to the next, so in normal mode the
division into x doubles too: extra diodes on both y nodes, switched by g3 and g2, give about 256,
512, 1024 or 2048 for the groups t3a, t3a + t3b, t3c and t3c + t3d. The crossover then stays
within the fine codes' 4.7 dB, near 12 Hz at tt at every code, and band_low is the same at codes 16
and 31. While fast is high a switch removes the extra diodes, the division is 256 at every code, and
a 21 um x 21 um MIM capacitor on x sets the fast crossover at code 31. Fast-settle therefore runs in
proportion to stage 3's gain: 3.5 kHz at code 31 and 0.45 kHz at code 3 at tt (2.5 kHz and 0.31 kHz
at ss). At the lowest codes the inputs' offsets reach out only through stage 3's gain of 0.5, so what
is left at out when fast falls is small, but it settles in normal mode (about 13 ms at tt). Dividing
by the group in fast-settle too was tried, and the starved nodes behind the division cost the fast
loop 20 deg of phase margin (see *Design failures*).

Fast-settle switches capacitance, as before. While fast is high only the capacitance of x
integrates, and a 2 uA unity follower holds the plate of the 37 pF MIM capacitor at the level of x.
When fast falls that capacitor joins x already charged to its voltage.

In power-down a T-switch resets x to ref, the injection pair's reference, and a stretch (a 0.5 pF
node that the servo's own bias empties) keeps it closed while ref rises. The stretch is not a
measure of ref being settled. It lasts 13 us after pd at tt 1.8 V 27 C and 42 us at ss 1.62 V 0 C,
but only 3 us to 5 us at 1.98 V and 70 C, where the reference's start-up overshoot empties it fastest
and ref is then still up to 83 mV above its final level (the wake bench's transient with the servo's
nodes saved, on the circuit of 760854d). CS's lower plate is therefore tied to ref
rather than to vss. x moves with ref while ref settles, and x - ref, which the injection pair reads,
holds. Fast-settle, which slews x at about 0.3 mV/us, only has to cover the offsets. With CS on vss,
x started up to 83 mV from its null at 1.98 V and 70 C and was still slewing when fast fell.

Leakage into x matters at 70 C because it is multiplied by the division. The OTA must cancel it
with a current of the leakage times 2048 in normal mode at code 31, against 256 in fast-settle, so
the null moves when fast falls. The bodies of MSW, MSH and MT1 therefore sit in an isolated p-well
on mid, the T-switch's middle node, and MXCA's two fingers share one drain on x. This brought the
shift between the fast and normal nulls at code 31 from -0.88 mV to -0.40 mV at tt 1.98 V 70 C and
from -1.26 mV to -0.60 mV at ss 1.98 V 70 C, at out (servo bench, ``signoff sim`` on the circuits of
760854d and d3e05a4). The rest comes from junctions along the divider stacks.

Awake, MT3 holds mid at h, so those junctions see only the follower's offset from x (1.5 mV at ss
0 C, 1.7 mV at tt and 2.3 mV at ff 70 C, at the servo deck's operating points at code 31 in the
signoff run of 39bc0f0).
While reset, mid is at x, so no junction is forward biased through power-down (on h the bodies sat
up to 0.29 V above x and mid there). The stretch after pd is the exception. ref, and with it x and
mid, rises faster than the follower can recharge CB, so w and h fall below mid for a few
microseconds. After a short standby, in which CB still holds w near its last null, this reaches
about 75 mV at 1.98 V 70 C, 35 mV at tt 1.8 V 27 C and 20 mV or less at 1.62 V. At 70 C CB droops
towards x's standby level within about a second (w fell from 319 mV to 135 mV in 1 s at ss 1.98 V 70
C), so after a longer standby a wake starts from an empty CB, and w and h then lie up to 0.35 V
below mid, by more than 0.1 V for 1 us (ff 1.98 V 70 C) to 15 us (ss 1.62 V 0 C). The forward
current is about 2 nA for those junctions, and its charge moves CB by under 0.1 mV (wake transients
with the servo's nodes saved, and a DC sweep of one such junction at ss 70 C, on d3e05a4).

.. csv-table:: Servo at code 31 and code 3, servo bench in the signoff run of revision b5c2c46, nominal samples
   :header: Corner, "Unity, normal, code 31 / 3", "Unity, fast, code 31 / 3", "Margin, fast, code 31", "Null shift, fast to normal"

   ss 1.62 V 0 C, 6.7 Hz / 7.6 Hz, 2.47 kHz / 0.31 kHz, 76.0 deg, 0.04 mV
   tt 1.80 V 27 C, 11.8 Hz / 11.0 Hz, 3.55 kHz / 0.45 kHz, 73.7 deg, 0.11 mV
   ff 1.98 V 70 C, 21.2 Hz / 16.4 Hz, 5.28 kHz / 0.68 kHz, 70.0 deg, -0.24 mV

The normal-mode margin is 90 deg at every corner and code. The null shift between the modes is at out
itself, and it is what the wake rows see.

Wake
----

The wake sequencer counts the 100 kHz clock after en rises: pd falls on the second tick, fast falls
on tick 28 and ready rises on tick 36. A low en, however short, sets pd and fast at once and
restarts the count. During the 270 us of fast-settle the inputs are muted and, at code 31, the
servo's loop crosses unity at 2.5 kHz to 5.3 kHz, so out is at rep well before fast falls. At lower
codes fast-settle is slower in proportion to stage 3's gain (see *Offset servo*).

Sequencer bench
---------------

The sequencer is checked against the Verilog-A model by ``python3 -m palmic.sequencerbench``, the
signoff bench named sequencer. One ngspice transient runs the model with the sequencer in Icarus by
d_cosim. The clock is a 100 kHz pulse with 10 ns edges, and pd and fast reach the model through the
bench drivers (1 kOhm, 10 ns edges). The electret input carries 0.5 mV rms at 2 kHz and the code is 31.
A second run gives the settled output DC and tone amplitude with pd and fast held low.

The bench reads every edge of en, rst_n, clk, pd, fast and ready at vdd/2 and builds the sequence
that the enable (en and rst_n together) calls for. A tick is a rising clock edge after the enable
rises. pd must fall on tick 2, fast on tick 28 and ready must rise on tick 36, and each must return
as soon as the enable falls. An edge is on time up to 0.5 us after its cause, because ngspice can
cross a clock edge in one 200 ns step. A late, early, missing or extra edge counts as one failure,
and so does each wake whose output DC strays more than 2 mV, or whose tone amplitude strays more than
0.5 dB, from its settled value between 400 us and 1400 us after the last enable.

.. list-table::
   :header-rows: 1

   * - Case
     - Enable
   * - plain wake
     - en rises 5 us after a tick and stays high for 1.45 ms
   * - en low in fast-settle
     - a drop of 5 us starting 147 us after en rises, while fast is still high
   * - en low before ready
     - drops of 3, 5, 15 and 95 us starting 297 us after en rises, after fast has fallen
   * - en low after ready
     - the same drops starting 397 us after en rises
   * - rst_n low after ready
     - rst_n low for 5 us starting 397 us after en rises

Every enable edge lies at least 2 us from a tick, so the tick count is never left to the
synchroniser. The reset test (tb/wake_sequencer_reset_tb.sv, in Icarus alone) runs two copies from
unknown flops, one with en high and then low and the other the other way round. It asserts rst_n
and counts x or z on pd, fast and ready 1 ns after every clock edge, rising and falling, over
120 cycles.

In the clean-clone CI run of revision 39bc0f0 the bench finds no failure and the reset test no
unknown. Every wake is within 0.86 mV and 0.021 dB of settled, with a gain of 40.79 dB, on the model
with its defaults (the tt fit). A planted fault that samples en in the synchroniser
instead of clearing with it (tests/faults/sequencer_enable_synchronous.patch) gave 97 failures
when the bench was built (``signoff sim`` on a patched copy).
Twenty duty-cycled wakes are recorded in *Duty-cycled wakes* (``make duty-cycle``).

Behavioural model
-----------------

model/palmic_preamp.va (module palmic_preamp_model, compiled by OpenVAF into
build/palmic_preamp.osdi) has the top level's pins in the same order, so it drops into any bench in
place of the transistors. It is written as the chain's equations: each input's series resistor,
bias resistor, clamps and gate capacitance, stage 1 and stage 2 as a gain times a tanh over a
linear range, each with one pole, and stage 3 as the mirror-loaded pair it is. The p side's drain
current i_p and io flow into out, and the n side's current i_n is mirrored out of it::

    i_p = f(out) I_t3 (1 + tanh((v + V_os3) / V_L3)) / 2,   i_n = I_t3 - i_p,   V_L3 = 2 / (g_m/I_D),

    f(out) = 1 / (1 + exp((out - V_ceil) / w)),

so out sits at io R_G at every code and its swing is limited by the tail, as on silicon. Near the
top of the swing the p-side cascode and then the pair device leave saturation and i_p falls. The
tail is a current source, so what the p side loses is steered to the n side and mirrored out of
out, and the stage's own current falls by the whole loss. V_ceil (ceiling3) and w (ceiling3_width)
are fitted at the bench's corner (see *Fitting*). io fades in the same way at headroom_io below
vdd, and the mirror's sink within 0.1 V of vss. The servo is an integrator on an internal node
that senses out against rep_level and corrects stage 2's output, and pd resets it. Its crossovers
servo_hz and servo_fast_hz are fitted at code 31, where stage 3's gain is servo_gain; in normal mode
the sensed error is scaled by 2 per tail group below the top one, as the circuit's division is, and
in fast-settle it is not, so the model's fast-settle slows at the low codes as the circuit's does. Input-referred white and flicker noise sit at
stage 1's input. Logic pins are read as smooth levels, because OpenVAF handles continuous-time
models only. The default parameters are the model bench's fit at tt_1v80_27c, to four digits, from
its run on revision 8d933f9.

V_os3 (offset3) is a DC offset at stage 3's input, 0 by default, which is the nominal part. The
servo holds out at rep_level, so on a part with an offset the servo moves o2 until stage 3 is
balanced again, and the offset shows only as a slower settling of that correction. The
1 % THD search can be run on such a part, for example with 2 mV, in the folders that
``make model-levels`` prepares::

    SPICE_USERINIT_DIR=$PWD/build/model-doc/levels python3 -m palmic.modeldoc levels \
        build/model-doc/levels build/model-doc/levels_2mv.rst \
        tt_1v80_27c ss_1v62_0c ff_1v98_70c --offset3 0.002

The transistors are not run beside a model with an offset.

Stage 3's tail at each code is a unit count times a unit current. The counts are the DAC's devices
(*DAC*): 9, 18, 36 and 72 units of the stage 3 line for g3 g2 = 00, 01, 10 and 11 (units3_0 to
units3_3), times the fine weight 32, 38, 46 or 55 for g1 g0 (fine3_0 to fine3_3) over 32. Each
group has one unit current (unit3_0 to unit3_3), the current of one line unit at the first fine
weight. Stage 3's g_m comes from a law. Each device of the pair carries half the tail, so
g_m3 = I_t3 (g_m/I_D) / 2, and g_m/I_D falls with the pair's density. Every tail group runs at the
same density, so the density follows the fine code alone, but each group has pairs of its own (t3a
alone, t3a with t3b, t3c alone, t3c with t3d) and the mirror carries a different current in each.
The law is therefore::

    g_m/I_D = k_group + s ln(I_t3 / 1 uA),

with one offset k per group (gm_id3_0 to gm_id3_3) and one slope s (gm_id3_slope) shared by all.
The slope moves with the corner (+0.01 per neper at ss 0 C, -0.24 at tt, -0.69 at ff 70 C in the
signoff run of revision 92632df), which is why the model is fitted at each corner rather than
carried over from tt.

What is fitted and what is predicted
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every fit uses the even stage 3 codes only (g0 low). The DAC's tails and stage 3's g_m at the odd
codes enter no fit, so at an odd code the tail, g_m/I_D and the gain are all predictions: 38/32
lies between the two fitted fine weights of its group and 55/32 beyond them. The DAC bench still
reads the odd codes' tails, and the bench prints them against the unit counts as a check.

.. csv-table::
   :header: Kind, Parameters, Source

   fitted at the bench's corner, "unit3_0 to unit3_3, io3, gain1_mic, gain1_pzo, pole1_hz, vlin1, gain2_range0, gain2_range1, pole2_hz, vlin2, servo_hz, servo_fast_hz, rep_level, servo_gain, gm_id3_0 to gm_id3_3, gm_id3_slope, pole3_hz, ceiling3, ceiling3_width, headroom_io, headroom_io_width, noise_white, noise_flicker, i_core, i_standby", "block benches, see *Fitting*"
   design values, "units3_0 to units3_3, fine3_0 to fine3_3, r_series, r_bias_mic, r_bias_pzo", "the schematics"
   set by hand, "c_gate, clamp_current, clamp_slope, floor3, r_out, c_out, servo_dc_gain, logic_width, supply_min", "rough values that move no gain figure"
   per part, offset3, "0 for the nominal part"
   predicted, "tail, g_m/I_D and gain at the 16 odd codes; every chain gain; THD at every level", "compared with the transistor chain by the model bench and *Model levels at 1 % THD*"

Fitting
^^^^^^^

The model bench (``python3 -m palmic.modelbench``, the signoff bench named model) fits every
parameter from block benches run at the bench's corner. Each bench instances bias_ref and gain_dac
as the chain has them, with the estimated wire loads, puts the block under test on a supply of its
own, and loads it with the next block. A DAC output that no block of the bench uses is held by a
source near its level in the chain. The decks are in benches/model and run in this order, each
given the output level and the 35 mV tone of the one before it:

.. csv-table::
   :header: Bench, Circuit, Parameters, Fitted from

   dac.spice, "bias_ref and gain_dac alone, every output held (stage 3 tails at 1.3 V, io at 0.55 V)", "unit3_0 to unit3_3, io3", "the current into t3a to t3d at the eight even codes, by least squares on the unit counts per group, and into io"
   stage1.spice, "input_stage with the electret (its impedance noiseless) and piezo sources, loaded by gm_stage2", "gain1_mic, gain1_pzo, pole1_hz", "o1 against the pin at 1 kHz per input, divided by the model's input divider; a one-pole fit from 1 kHz to 10 MHz at code 31"
   , , vlin1, "the third harmonic stage 1 adds to its own input, 35 mV rms from the electret at code 0"
   stage2.spice, "gm_stage2 and the servo, driven differentially at stage 1's output level, loaded by gm_stage3 with io into R_G", "gain2_range1, gain2_range0, pole2_hz", "o2 against the drive at 1 kHz at codes 31 and 0, and the pole at code 31"
   , , "servo_hz, servo_fast_hz", "the lower -3 dB edge of o2 for a current injected at o2, normal and fast-settle, with the servo sensing stage 3's output against rep at code 31"
   , , vlin2, "the third harmonic added to stage 1's tone from stage1.spice, at code 0"
   stage3.spice, "gm_stage3 driven differentially at stage 2's output level, io and the load on out", "gm_id3_0 to gm_id3_3, gm_id3_slope, pole3_hz, rep_level, servo_gain", "the current into the load against the drive at 1 kHz at the even codes, with the tails from the unit currents; the pole and rep's level at code 14; servo_gain is the law's g_m3 at code 31 times rep_level / io3"
   , , "ceiling3, ceiling3_width, headroom_io, headroom_io_width", "code 14 with the pair balanced and out held by a source swept from 0.5 V to vdd in 10 mV steps: the stage's own current (io left out) and io's, each fitted as f(out) on the logit where 1 % to 50 % is lost"
   "stage1.spice, stage2.spice", "as above", "noise_white, noise_flicker", ".noise at code 31 of o1 (referred to the electret) and of o2 (referred to the drive), each referred to the model's stage 1 input and added in power"
   all four, "as above", "i_core, i_standby", "the DAC's supply current at code 15 less stage 3's tail and io, plus each block's own supply; standby with pd and fast high, from a 100 us transient"

The bench then runs the whole transistor chain at all 32 codes from the electret's pin, beside the
block benches, and the fitted model at the same 32 codes. It prints the worst difference at 1 kHz
over all 32 codes as gain_error_db (the row model_gain, at most 0.3 dB), the worst over the 16 odd
codes as predicted_error_db, and the model's THD at 35 mV rms and code 0 as thd_35mv_pct (the
stretch row model_thd_35mv, at most 3 %). At tt it also runs the model instanced with no parameter
given, that is with the defaults it ships, at the same 32 codes, in a folder of its own, and prints
the worst difference as defaults_error_db (the project's row model_defaults_gain, at most 0.3 dB),
so that the defaults cannot drift from the circuit unseen. As a check of the law's linear range it
also prints stage 3's third harmonic in the stage 3 bench's tone run against that of tanh(v / V_L3)
on the same drive.

Each ac analysis finds its own operating point, so the chain runs no separate one. Every operating
point of the whole chain comes from gmin stepping, because ngspice's first Newton pass from its
junction guesses never converges there, so the chain deck skips that pass (noopiter) and solves on
KLU. The block benches keep ngspice's default solver, because KLU breaks .noise.

These are the figures of ``signoff sim signoff/palmic_preamp.toml model --samples 0 -j 1`` at each
corner, at revision 77d0361 (input stage extracted, the other blocks as schematics):

.. csv-table::
   :header: Figure, tt 1.80 V 27 C, ss 1.62 V 0 C, ff 1.98 V 70 C

   "model_gain, all 32 codes (dB)", 0.019, 0.029, 0.014
   "even codes, fitted (dB)", 0.013, 0.027, 0.010
   "odd codes, predicted (dB)", 0.019, 0.029, 0.014
   worst code, 15, 15, 3
   "tails by unit count against the DAC, even / odd codes, worst (%)", 0.036 / 0.045, 0.048 / 0.061, 0.032 / 0.040
   "law against the even codes, worst in g_m (%)", 0.087, 0.137, 0.044
   "ceiling3 / ceiling3_width (V)", 1.305 / 0.044, 1.331 / 0.041, 1.256 / 0.045
   "headroom_io / headroom_io_width (V)", 0.047 / 0.046, 0.040 / 0.043, 0.058 / 0.052
   "model_thd_35mv, on the model (%)", 1.48, 1.69, 1.25
   "stage 3's third harmonic at 35 mV, law / transistors (%)", 1.28 / 1.17, 1.45 / 1.33, 1.11 / 0.98
   "wall time, two ngspice runs at once (min:s)", 2:27, 2:34, 2:41
   "processor time (s)", 226, 258, 222

The worst code is a predicted one at every corner, and the largest error is 0.029 dB, a tenth of the
limit. The unit counts give the odd codes' tails to within 0.061 % of the DAC's (0.005 dB). The
fitted ceiling lies 0.63 V to 0.82 V above out's level, far above the swing of the THD rows (out
peaks about 0.25 V above its level at code 31 and 1 % THD), so for a nominal part it moves none of
the bench's figures. It matters for a part with an offset and for a record driven into clipping.
The law reads stage 3's distortion about 10 % high, so the model's THD is conservative.

At revision f191b48, which ran a separate operating point before every ac analysis on the default
solver, the same command took 286 s of processor time at tt and 485 s at ss 0 C (2:59 and 5:49 of
wall time), of which the chain took 174 s and 344 s of wall time. Wall and processor times move by
about a quarter with what else the machine runs, so the chain decks of both revisions were also run
side by side at ss 0 C. The old deck took 425 s of processor time and the new one 118 s, and their
32 gains agree to 2e-7 dB. The block benches now take most of the time.

Long records run on the model. ``make model-thd`` writes *Model distortion* (THD against input
level at codes 0, 8, 16, 24 and 31, and spectra at code 0, at tt), and ``make model-levels`` writes
*Model levels at 1 % THD*. For the levels the model is fitted at each of the three corners from that
corner's block benches, the input at 1 % THD is searched for every code, and the table gives the
lowest input and output over the corners. At codes 0, 8, 15, 16, 24 and 31 the transistor chain is
then run at each corner's 1 % input. Both documents run on the schematics, and their records name
the revision and the model they ran.

*Model distortion* was regenerated with this model at revision 2d94557. Below clipping its figures
agree with those of the earlier model (revision d5ff063) to the third digit. At code 31 from 5 mV
up, where out clips, THD is up to 2 points higher, because the p side's loss is now steered to the n
side. *Model levels at 1 % THD* was not regenerated and still comes from revision b509647, whose
model read the DAC's tail at all 16 codes, faded io and the p side together at vdd - 0.35 V and had
no offset. At 1 % THD out peaks at least 0.3 V below the new ceiling (closest at ff 70 C), where the
fitted edge takes about 0.1 % of the p side's current, so its figures are expected to move little
for a nominal part, but no run has checked that. In that record the lowest input is at ss 0 C for
every code (26 mV to 27 mV in range 0, 1.8 mV to 1.9 mV in range 1), and at the model's 1 % input
the transistors give 0.86 % to 1.00 % at every corner and code checked.

Routed sequencer
----------------

flow/run.py takes rtl/wake_sequencer.sv through the kit's stock OpenROAD flow on sky130hd
(flow/config.mk, flow/constraint.sdc) at its 100 kHz clock, to a routed and finished block of
11 flops and 160 cells with fill. The flow repairs and times the slow (ss, -40 C, 1.60 V) and fast
(ff, 100 C, 1.95 V) Liberty corners with a 5 % derate (set_timing_derate 0.95 early, 1.05 late).
en and rst_n only clear the flops and are false paths. The script reads the route's DRC and antenna
counts and the final report's slew, capacitance and fanout counts, and writes each corner's worst
setup and hold slack with a hook of its own (flow/corner_slack.tcl), since the stock final report
gives only the worst over both corners. In the clean-clone CI run of revision ea23856 the worst
slack is hold, on the synchroniser: 0.75 ns at the slow corner and 0.24 ns at the fast one. The flow's ``make lvs`` fails as installed and is not
run.

Input stage layout
------------------

The input stage is drawn by layout/input_stage.tcl, a Magic script that places the kit's device
generators and wires them by hand (``make layout``; the GDS goes to build/layout/ and the picture
to doc/plots/input_stage.png). It covers 45,700 um2.

Each pair is one row of pfet segments of ten fingers, ordered A B B A A B B A (drawn as A10 B20 A20
B20 A10) so that both devices share one centroid, with a dummy at each end tied to the input
device's source. Every segment sits in its own n-well tied to its source, as the schematic has it.
The two pairs face each other across a vss substrate-tap band inside a tap ring, and their gate
buses leave on opposite sides, so the microphone and piezo inputs never run side by side. Each pair's
degeneration resistors are one array of eight stripes in A B B A order, the two load resistors are
six stripes each in A B B A order, and both loads land on one shared foot resistor of four stripes.
The input networks (series resistor, clamps, bias resistor, switches) sit outside the ring, each on
its own side, and the fast and select logic sits in the microphone's row.

On its extracted netlist the stage's gain is 0.035 dB to 0.040 dB above the schematic's
(``signoff run signoff/input_stage.toml``, stage_crosstalk). Every row of the whole preamplifier
simulates this extracted netlist.

Crosstalk is judged through the package, because the bare die has none that the simulator can
resolve. The deselected gate is shorted to vss behind an open switch, so the die alone reads -217 dB
or lower (before the deselected input was muted it had -98.8 dB at tt and -94.8 dB at ff 1.98 V
70 C). We have no pad frame, so both crosstalk testbenches (crosstalk for the whole chain,
stage_crosstalk for this stage) place the die behind an assumed package, benches/package.spice:

- 30 fF between the in_mic and in_pzo pins,
- 0.5 pF from each signal pad (in_mic, in_pzo, and out in the chain) to the die's vss, a plain
  analog pad without ESD structures, since no ESD rating is claimed,
- one vss bond wire of 0.15 Ohm and 3 nH (about 3 mm of 25 um gold) from the die's vss to the board
  ground, where the microphone, the piezo, the supply and the output load return.

A bond of the same values on vdd moved neither direction by as much as 0.001 dB at tt, so vdd is
taken from the board. The rows judge the packaged figure (worst_db), and the bare die's figure is
printed beside it (on_die_worst_db), from the same die with the package values set to zero.

Two package terms set the figure. The 30 fF divides the driven pin into the deselected one, against
the piezo's 4.7 nF or the electret's 2.2 kOhm source. The electret's signal current into its
100 kOhm bias returns through the vss bond, and that bounce (about -117 dB of the pin) reaches the
selected piezo input with the opposite sign, so the electret-to-piezo figure is about 2 dB below
the pin coupling alone. Without the 30 fF the worst figure drops by about 10 dB (the same runs with
pin_to_pin=0 gave -116.8 dB for stage_crosstalk at tt and -115.9 dB for crosstalk at ff), and
without the package it falls to the floor.

.. csv-table::
   :header: Testbench, Corner, "Electret into piezo path, dB", "Piezo into electret path, dB", "Bare die, the same two directions, dB"

   crosstalk, tt 1.80 V 27 C, -106.15, -127.51, -241.71 / -239.66
   crosstalk, ss 1.62 V 0 C, -105.95, -127.56, -242.48 / -239.92
   crosstalk, ff 1.98 V 70 C, -106.43, -127.44, -217.23 / -217.12
   stage_crosstalk, tt 1.80 V 27 C, -106.15, -127.51, -241.71 / -239.66
   stage_crosstalk, ss 1.62 V 0 C, -105.94, -127.56, -242.47 / -239.93
   stage_crosstalk, ff 1.98 V 70 C, -106.43, -127.44, -217.23 / -217.12

Each line is one ``signoff sim`` run of that testbench at that corner with ``--samples 0`` at
revision 3a977f6, with the input stage extracted in both. The worst direction, electret into the
piezo path, is the row's figure and is 46 dB inside the specification's -60 dB. The two testbenches
agree to 0.01 dB because the package and the input stage set the figure and the later stages only
scale both paths alike.

.. image:: plots/input_stage.png
   :width: 100%

Changes against the plan
------------------------

The device characterisation contradicted several figures of the plan, and the design follows the
measured ones.

.. csv-table::
   :header: Figure, Plan, Measured or built

   "n, pfet_01v8 at the operating density", "1.25 to 1.4", "2.2 (plateau), 1.3 only below 1e-4 uA/sq"
   "V_SG at tt / ss 0 C / ff 70 C", "0.80 / 0.95 / 0.65 V", "0.94 / 1.00 / 0.85 V at 0.03 uA/sq"
   "W/L for an inversion coefficient of 0.01, 5 uA", "3,300", "not reachable; the plateau starts near IC 1"
   "res_high_po", "(not given)", "325 Ohm/sq"
   "A1 / A2 / A3 at code 31", "0 / +21 / +19.5 dB", "+2.7 / +21 / +16.6 dB"
   "stage 2 output DC", "0.40 V", "0.33 V, with bleed sinks"
   "stage 1 output DC", "73 mV", "0.31 V, with a foot resistor"
   "range step", "one pair, tail ratio 15.849", "two pairs in ratio 16, same density"
   "servo loop unity at tt, normal mode", "31 Hz", "14.7 Hz"

Stage 3's headroom at ss and ff is tabled under *Gain stages*. At typical stage 1's tail has
0.78 V and stage 2's 0.53 V at their largest tails.
