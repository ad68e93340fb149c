Design failures
===============

Each entry says what failed, why, and what was changed. Block figures come from the block benches in
benches/blocks at the corner named; chain figures come from ``signoff sim`` runs of the gain, wake
and servo benches at tt on 2026-12-22, and from the signoff run recorded in the README.

Plan levels built on a slope factor of 1.4
------------------------------------------

The plan sized every stage for n = 1.4, an inversion coefficient of 0.01 and a V_SG of 0.80 V at
tt. The device characterisation (see *Devices*) showed that pfet_01v8 with its well at the source
only reaches n = 1.3 below about 1e-4 uA per square. At usable sizes it sits on a plateau between
0.01 and 0.1 uA per square where n is about 2.2 (n U_T = 57 mV at 27 C) and V_SG is 0.94 V. A
stage's load then drops A n U_T, which is 0.64 V for stage 2's 21 dB, and stage 3's input would
have sat 0.3 V higher than the ss 1.62 V corner allows.

Fix: every g_m device works in the plateau, the reference core included, so the slope factor still
cancels. Stage 1 gets 3 dB and stage 3 at most 16.5 dB, stage 2 keeps its 21 dB on bled loads
(2.5 uA of its 5 uA per side is sunk by nfet mirrors), and a foot resistor lifts stage 1's output to
0.31 V for stage 2's cascodes.

Stage 2 range step short by 1.1 dB
----------------------------------

In range 0 stage 2's pair runs at 1/16 of its current, at 0.002 uA per square, where n U_T is
48.5 mV instead of 57 mV. The range step came out 22.9 dB at tt (23.3 at ss, 22.2 at ff).

A first fix narrowed the DAC's t2 units to W = 1.111 um so that range 0 got 1/18 of the tail. The
narrower units do not scale with W in this kit (4 % more current than W predicts at L = 4 um), and
the whole range 1 gain rose by 0.75 dB. Units of one width only are used since.

Fix: stage 2 got a second pair of 1/16 of the first one's size, which carries the range 0 tail of
1/16 (t2b) while the large pair's tail is off. Both run at the same density, so the step is
24.08 dB at every corner, as a device ratio.

Stage 3 gain at the lowest code 1.1 dB high
-------------------------------------------

At 0.03 uA per square at the largest tail, stage 3's smallest tail put the pair at 0.0023 uA per
square and the slope factor fell with it, so code 0 was 1.1 dB above nominal. The pair was made
smaller (0.06 uA per square at the largest tail), which holds tt within 0.4 dB over the 16 codes.
At ff 70 C code 0 is still 1.0 dB high in the block bench.

Stage 3 tail out of saturation at ss 1.62 V
-------------------------------------------

With the denser stage 3 pair its V_SG rose, and a test mirror of W = 16 um, L = 4 um feeding the
largest tail left saturation at ss 1.62 V 0 C, losing 1.4 dB. The tail output of the DAC must stay
saturated down to 0.25 V at 28 uA.

Step from code 15 to 16 at 2.15 dB
----------------------------------

Stage 3's g_m/I_D falls by about 0.5 dB per decade of tail current, so over its 16 codes the gain
lost 0.58 dB, and the step where stage 3 returns from its largest to its smallest tail came out at
2.15 dB against 2.0 dB. The coarse t3 weights were raised from 2, 4 and 8 to 2, 33/8 and 67/8 units
of eight, and stage 1's loads trimmed by 0.32 dB to centre the error. The step is 1.77 dB and the
worst error 0.36 dB at typical.

Wake DC error of 8 mV at typical
--------------------------------

The wake bench missed wake_dc at typical: 7.4 mV to 8.3 mV against 2 mV. The servo nulls o2 at
0.41 mV in fast-settle and at 1.62 mV in normal operation (operating points of the whole circuit at
code 31), and the 1.2 mV difference, times stage 3's gain, stays at the output through the window,
because the normal loop's time constant is 6.6 ms. In normal operation the OTA's current is
divided by 2,304 into a few pA, so about 5 pA at the integrating node moves the null. Lengthening
the pfet divider stack from 202 to 340 units, or cutting the divider's rest current from 20 nA to
5 nA, moved the normal null by less than 0.6 mV, so the current is not the rest-current mismatch;
leakage in the long series stacks is the likely cause. At the time we guessed that the normal path
needs a larger current (less division, with more integrating capacitance) or a division in time. The
cause was ngspice's gmin on the divider stacks (see *Figures that leaned on ngspice's gmin*), and the
servo was rebuilt so that its null is the same in both modes by construction (see *Servo rebuilt
with one path to the integrating node*); wake_dc is now 1.5 mV or less at every corner.

Gain bench operating points at ff 70 C
--------------------------------------

At ff 1.98 V 70 C, 30 of the gain bench's 64 operating points (32 codes, two inputs) fail gmin and
source stepping and fall back to ngspice's transient operating point, which leaves the servo loop
part-settled: the gain at adjacent codes jumps by up to 0.35 dB and one band edge cannot be found,
so the gain rows have no figure at ff. A trial with 1e14 Ohm shunts on every node (rshunt) cut the
fallbacks to 3 of 64 and left the tt and mismatch figures within 0.01 dB, but one band edge was
still missing; it is not adopted yet. The servo's loop needs an operating point that converges on
its own (a finite DC gain in its integrator, or a bench initial condition) before corner closure. The
rebuilt servo has a finite DC gain, and the gain bench now converges at every point and corner (see
*Gain bench void at every corner under the low gmin*).

Reference fell back to its zero state after start-up
----------------------------------------------------

The first bias_ref sensed start-up on the PMOS gate line pg. The large gate capacitance of the K
device ties pg to the degenerated source node, so pg moved with the kick, the sense released the
kick too early, and the core fell back to a nA state (block bench, tt). The start-up sense device
now takes its source from the K branch's own source node and senses current there; the core then
starts in under 0.1 us after pd falls at tt and stays up.

THD of 4 % from a global solver option
--------------------------------------

To speed up the gain bench, ngspice was set to skip its first Newton run (noopiter) for every bench.
The THD bench's operating point then failed gmin and source stepping, fell back to a transient
operating point, and THD read 4.1 % at tt instead of 0.45 %. The option was moved into the gain
bench alone, with spice3 gmin stepping, and THD is 0.41 % to 0.50 % over the corners again.

Figures that leaned on ngspice's gmin
-------------------------------------

ngspice puts its gmin (1 pS by default) across every junction. The servo's divider stacks carry
pA, so that conductance alone moved the normal-mode null by 1.2 mV at o2, which was the whole wake
DC miss of the first cut. Every bench now runs with gmin = 1e-15 S. The same change moved other
figures at tt (signoff sim, schematic): THD at code 0 rose from 0.45 % to 0.60 % (the servo's null,
and with it stage 3's input offset, moved), crosstalk fell from -95 dB to -103 dB and standby from
1.2 nA to 0.47 nA. wake_dc at tt came down to 0.85 mV with the first-cut servo.

Gain bench void at every corner under the low gmin
--------------------------------------------------

With gmin at 1e-15, the gain bench's spice3 gmin stepping (five steps, set for speed) failed at
every one of its 64 operating points at tt, and source stepping after it, so each point fell back to
the transient operating point. The post script now voids such a run. ngspice's default dynamic gmin
stepping converges at tt and ff 70 C, but takes about 35 s an operating point with the first-cut
servo against 2 s with the servo taken out (one operating point at ff 70 C), which is 35 minutes a
corner for 64 points. With the rebuilt servo (finite DC gain, no long divider stacks) every point
converges by the default stepping at every corner in about 3 s, the bench's own stepping option is
gone, and the gain bench takes 3 to 5 minutes a corner.

Benches that did not measure their rows
---------------------------------------

function and function_typical took the gain from a settled .ac with pd and fast forced low, so no
sequencer acted in them. They now take the 2 kHz tone's gain from the wake transient, over 400 us to
1400 us after enable, against the tone at the pin: 40.49 dB and 40.52 dB at tt. The startup bench
printed 0 us at every corner, compared the current against its own last sample, and its ammeter's
branch current drifted at ff 70 C under trapezoidal integration. It now integrates with gear, takes
the final current from the operating point, fails when the reference carries more than 1 % of it
before pd falls, and interpolates the settling time: 2.05 us after pd falls at tt.

Input stage layout
------------------

These were met while drawing the input stage, each found by ``signoff extract`` or the DRC decks.

.. csv-table::
   :header: What failed, Cause, Fix

   "LVS: the clamp nodes of both inputs unmatched", "Vias placed from floating-point edges lost one 5 nm step, and a via 0.255 um tall gets no cut", "Snap the via's centre, then add the half sizes"
   "LVS: 12 pfets in the layout against 8", "A dummy's source bar stopped short of its gate tie, so its gate floated", "Extend the bar"
   "licon.2 at the guard ring's corners (4 errors in KLayout, 12 in Magic)", "Metal1 contacts stacked on the tap contacts", "Taps and contacts in separate lanes of the band"
   "met3.6, six short tracks", "Tracks with a single pin were under the minimum area", "Tracks at least 1 um long"
   "LVS: every port shorted to the substrate", "The script loaded the cell saved by its previous run and drew over it", "Delete the saved cell before loading"

Sequencer counted twice as fast at ss 1.62 V 0 C
------------------------------------------------

In the wake bench at ss 1.62 V 0 C, fast fell 135 us to 175 us after enable instead of 275 us, and
ready rose 215 us after it. The logic inputs entered Icarus through an adc_bridge with thresholds
of 0.6 V and 1.2 V, and between them the bridge reports an unknown. A rising clock then gave two
events, 0 to x and x to 1, and both are a posedge in Verilog; whether ngspice's time step let both
through depended on the corner. The bridge now has one threshold at half the supply, and the
sequencer alone gives fast at 275 us and ready at 355 us after enable at tt and at ss.

Deselected input pin drifted after each wake
--------------------------------------------

At ff 1.98 V 70 C the first piezo wake missed wake_dc with 5.4 mV (wake bench, redesigned servo).
The piezo pin sat 63 uV below its settled value when the wake began and relaxed through 4.7 nF and
1 MOhm (4.7 ms) across the whole window. While the electret was selected, the piezo pair's tail was
off and its source floated, drifting from 0.43 V to 0.36 V over 2 ms after each wake, and that drift
reached the pin through the pair's gate capacitance, since the series switch is closed outside
fast-settle (-33 uV at the pin after 2 ms). A first fix in the DAC held a deselected stage 1 tail
at vss, so the source could not drift. That brought wake_dc at ff to 1.85 mV, but the deselected
pair's drains then sat 0.31 V above its source and its gate modulated a small reverse current, so
crosstalk at ff rose from -95 dB to -67 dB. The fix kept is in the input stage: a deselected input
is muted like an input in fast-settle (its series switch open, its gate side shorted to vss), so its
pin no longer sees the pair at all. The first piezo wake at ff then reads 0.23 mV, and the stage
alone has no measurable crosstalk (-217 dB or lower, the simulator's floor, on its extracted netlist).

Tail-current path over corners and mismatch
-------------------------------------------

These were met while rebuilding the reference, the DAC and stage 3 against review R12 to R14; chain
figures come from benches/blocks/chain_gain_tb.spice (the chain with the servo replaced by a DC null
at o2, used while the servo was rebuilt) unless the gain bench is named.

.. csv-table::
   :header: What failed, Cause, Fix

   "Every tail 2.6 % to 3.1 % low against ib at ss 0 C", "An nfet unit (W = 1 um, L = 4 um) moves its current by 5.6 % between V_DS of 0.3 V and 0.9 V, and its copies sat at 0.42 V at ss and 0.67 V at tt against the diode's 0.56 V", "Self-cascoded units, which move 1.0 % over 0.25 V to 1.0 V; the tails are now within 0.5 % of tt at ss"
   "Every operating point after the first fell back to the transient one at ss (chain deck)", "The middle nodes of switched-off self-cascoded groups floated", "Switches hold each middle node at its rail while its group is off or powered down"
   "t2b built from eight units ran 3.2 % low at tt and starved at ss", "Four strings of two series units: the model's stack ratio error, and too little headroom for two strong-inversion devices in series at 1.62 V", "Back to two parallel units of W = 2 um, L = 8 um (about 0.8 % sigma); the range step stays a device ratio. Listed as open"
   "First two-pair stage 3: codes 0 to 7 1.2 dB low, step from 7 to 8 of 2.15 dB", "The small pair's n U_T is larger at 0.02 uA per square, and the large pair gives 0.25 dB to 0.4 dB more gain at equal density", "Weights set from the chain: t3b 9 + 9 units, t3 34 + 37, fine 6, 8 and 9 of 32"

Gain on mismatch samples 3 and 10
---------------------------------

After the reference was rebuilt, the gain bench on ten fixed-seed samples at tt (schematic, input stage
extracted) met in eight, but sample 3 was 1.70 dB low at codes 15 and 31 (steps of 0.48 dB and
2.53 dB) and sample 10 1.16 dB low. Neither came from the reference: ib moved by 0.2 % and 0.8 %.
The servo settled o2p - o2n at +41.8 mV and -31.4 mV instead of 0.3 mV. Its pull-up mirror behind
the divider (MF1, MF2, W = 0.42 um, L = 0.5 um) runs at 0.2 nA to 0.4 nA, and a threshold difference
of 37 mV between the two (about 2 sigma) made a mirror ratio of 2.16, which the loop can only balance
by steering its own input pair. The offset then unbalanced stage 3: at code 15 two thirds of its tail
went to the output side and its output cascode was left with 0.06 V. Setting MF1 and MF2 alike
brought both samples within 0.72 dB. The mirror and its cascodes are now W = 1 um, L = 2 um, and the
fast-settle capacitance CS grew from 3 um to 4 um a side to keep the fast loop's phase margin at
67 deg at ff 70 C (60.6 deg without it).

Servo rebuilt with one path to the integrating node
---------------------------------------------------

These were met while rebuilding the servo (servo bench and a block testbench of the servo, removed with the o2-sensing servo).

.. csv-table::
   :header: What failed, Cause, Fix

   "10 pA of non-scaling current on x at tt", "With both cascode gates at one reference, the divider stacks' tops sat at 55 mV to 60 mV, in triode, and the two sides differed by 3 %", "Each cascode gated from its own stack; 1.6 pA"
   "2 mV null at o2", "An unshielded pfet (L = 1 um) at 78 pA left only 46 dB of DC gain", "Cascoded mirror, about 60 dB"
   "40 deg fast-mode margin at ff 70 C", "The follower's pole with the large capacitor, and the mirror node", "A 2 uA follower, a lower fast crossover and smaller mirror devices"
   "DC error that follows the tone's phase when fast falls, up to 0.83 mV at tt", "The integrator picks up the 2 kHz tone, about the output amplitude times f_HP over the tone frequency", "Normal-mode crossover lowered to 14 Hz at tt"

The servo's high-pass corner still spreads 2.1 times from ss 0 C to ff 70 C (9.9 Hz to 20.6 Hz at
the loop's unity), with both bias currents moving together; its cause is not pinned down, and the
lower band edge stays under 46 Hz against 100 Hz.

Muted input drawn
-----------------

Adding the select logic to the input stage's layout, two pfets placed side by side in the
microphone's row left their wells 1.2 um apart against 1.27 um (nwell.2a); the row now alternates
pfet and nfet.

Standby operating point at one crossing
---------------------------------------

At the crossing ss 1.62 V 0 C with resistors and capacitors low (``make crossings``), the current
bench's first operating point, with pd and fast high, failed true gmin stepping and source stepping
and fell back to the transient one, so that run is void and standby had no figure there. The same
bench converged at the three sign-off corners and the other three crossings. After the fast-settle
inverter's change below, the operating point at that crossing converges (standby 14 pA, active
87.8 uA, ``signoff sim benches/crossings.toml current --corner ss_1v62_0c_rclow``). Why the old one
did not was never pinned down.

Logic highs below the supply
----------------------------

The benches drive the logic pins at the analog supply's own level. With a 1.8 V high on a 1.98 V
supply at ff 70 C, standby rose from 0.055 uA to 0.527 uA, over the 0.5 uA limit (the current
bench run by hand in build/logic-levels with its logic sources at 1.8 V, all blocks schematic). The cause was the
input stage's fast-settle inverter, a pfet of L = 0.15 um (W = 2 um) whose gate is the fast pin: it
leaks 0.53 uA with its gate 0.18 V below its source, and 50 nA even with the gate at vdd. Every
other logic input already used L = 0.5 um or more (1 pA there). The inverter now has L = 0.5 um,
in the schematic and the layout, and standby at ff 70 C fell to 0.6 nA (the same run, and the
clean-clone CI run of revision f84cfde). The current bench now also
measures standby with every logic high at 1.62 V (row standby_logic, the project's own).

t2b units
---------

The design review asks for t2b, the range 0 tail, from at least eight units. Three attempts, at tt,
ss 1.62 V 0 C and ff 1.98 V 70 C with ``make blocks DECK=chain_gain_tb``:

.. csv-table::
   :header: Attempt, Result, Why

   "Four strings of two series units of W = 2 um, L = 8 um", "3.2 % low at tt, starved at ss 1.62 V", "The stack's ratio error, and too little headroom for two strong-inversion devices in series"
   "Eight parallel units of W = 0.5 um, L = 8 um", "1.25 uA against 0.625 uA at tt (2.0 times), 1.09 against 0.51 at ss", "The narrow devices fall in another bin of the kit's model and carry twice the current per width"
   "Eight full units, every output on the master diode four times over", "Not built", "t1m and t1p alone would need 256 units each; 860 units of 16 um2 in all, with each unit at a quarter of its current, nearer weak inversion where its current mismatch per mV of threshold grows"

t2b stays at two units of W = 2 um, L = 8 um. The range step meets step_min_mismatch and
step_max_mismatch on the ten samples, and the item stays listed as out of reach.

Sequencer bench
---------------

These were met while building the sequencer's self-checking bench (tb/, palmic/sequencerbench.py)
and its reset test.

.. csv-table::
   :header: What failed, Cause, Fix

   "d_cosim warned of an output scheduled with a negative delay, in every wake bench", "ngspice's first step is a hundredth of tstep (20 ns with tran 2u), past d_cosim's 1 ns output delay, so Icarus's reset values from time zero reached pd and fast late", "tran 10n with a 2 us maximum step, the data written without linearize; the wake benches now fail on any d_cosim warning"
   "The edge reader refused the record for repeated time points", "wrdata printed about seven digits, so points 10 ns apart at 11 ms looked equal", "set numdgt=12"
   "13 false failures with a 100 ns tolerance", "ngspice stepped 200 ns across 426 of 1909 clock edges, so the bridge saw a tick up to 200 ns late", "0.5 us tolerance, every enable edge at least 2 us from a tick (the check rejects edges closer than 1 us), so a synchronous answer cannot pass for an asynchronous one"
   "Three unknown outputs in the reset test", "A copy whose en was low from time zero had no falling edge of its clear, so its flops waited for the first clock", "rst_n and en start undriven, as at power-up, and are then driven"

With the planted fault (en sampled by the synchroniser instead of clearing it), the outputs stay
unknown in the d_cosim bench until the first ticks. The design itself clears at time zero in the
bench, but only through Icarus's order of events at time zero; in silicon the clear acts on its
level.

Verilog-A model
---------------

These were met while writing the model and its fitting bench (palmic/modelbench.py).

.. csv-table::
   :header: What failed, Cause, Fix

   "Code 0 came out at code 14's gain, 21 dB off", "OpenVAF gave wrong results for nested calls of an analog function, which the stage 3 selector used", "The selector is a macro"
   "The linear-range fit refused stage 2", "It asked a stage to add at least 1.5 times its input's third harmonic", "Any measurable addition is accepted (found by a unit test)"
   "The model bench gave no figure at ss 1.62 V 0 C in the clean-clone CI run", "It voided any run whose log held 'gmin stepping failed', and ngspice prints 'Dynamic gmin stepping failed' before true gmin stepping converges", "A run is void, as in every other bench, when its operating point falls back to the transient one (source stepping failed)"
   "A THD floor near 0.02 % in 7 ms model runs", "The input coupling (0.1 s) and the servo (11 ms) still settling after the tone starts", "The documents' runs are 40 ms (60 ms for the spectra); the floor is about 0.001 %"

When the model was merged (revision c6220ef) the stretch row model_thd_35mv was missed: 3.61 % at
tt, 4.11 % at ss and 3.00 % at ff on the model, where the transistors' third harmonic alone was
3.43 %, 3.92 % and 2.82 %. Stage 2 in range 0 set it, and the model read about 0.2 points high
because stage 3's linear range is derived from its tail and g_m rather than fitted. In the signoff
run of 39bc0f0 the row is met at every corner (1.91 % worst, at ss).

Datasheet curves
----------------

The noise bench's density file held a single point. Its .noise run uses a summary interval longer
than the sweep, so that every part's integrated noise is kept, and ngspice then stores only one
point of the spectrum. A second .noise run without the interval writes the density.

Start-up kick disarmed after a supply dip
-----------------------------------------

With pd low, a 50 us supply dip left the start-up sense node s charged. The sense device drains s
only down to the K branch's source node, which follows vdd, so after a dip to 0.7 V s sat at 0.70 V
at tt and 0.72 V at ss, at the NOR's threshold, and the kick did not fire when the supply came back.
The reference then restarted on its own, slowly or not at all. A copy of the startup bench with dips
to 0.9, 0.7, 0.5, 0.3 and 0 V (1 us edges, 50 us at the bottom, not kept) on the former circuit
(revision a0243d9) and on the re-armed one (aff8b39) gave these times from vdd crossing 1.62 V until
the reference stayed within 10 %:

.. csv-table::
   :header: Dip to, "tt, former", "ss, former", "tt, re-armed", "ss, re-armed", "ff, re-armed"

   0.9 V, 0.77 us, 3.99 us, 0.77 us, 3.99 us, 2.11 us
   0.7 V, 17.6 us, 28.0 us, 7.55 us, 16.7 us, 7.40 us
   0.5 V, 4.55 us, 66.5 us, 7.59 us, 17.3 us, 7.03 us
   0.3 V, 5.25 us, "none in 178 us", 7.85 us, 17.8 us, 7.25 us
   0 V, 6.61 us, 11.9 us, 8.20 us, 18.4 us, 7.49 us

At tt the dips to 0.5 V and below let s fall under the threshold, so the former kick fired there,
but at ss s stayed at 0.61 V to 0.72 V after the dips to 0.7, 0.5 and 0.3 V.

Fix: a node m that keeps its charge through a dip feeds a detector, which empties s once vdd falls a
threshold below m (see *Reference*). A first detector that took its charge from s itself never
fired, because s follows vdd down. With a pfet of L = 0.5 um it did not fire at ss 0 C either, where
m sits only 0.26 V below vdd, so the detector's pfet is L = 0.15 um. The nfet that empties s added
drain capacitance to s, which lengthened the start-up after pd release at ss from 19.29 us to 19.41
us, so the reset device of s was narrowed to keep the drain width on s, and r, which had floated to
0.45 V in power-down, got a reset there. The dips to 0.9 V, and at ff the dip to 0.7 V, leave the
core running and recover without the kick. The deeper dips at tt now take 1.6 us to 3 us longer than
the former kick did, because the kick now runs until the core carries current, and all stay well
inside the specification's 50 us. With the kick disconnected as in the planted fault, the dip to
0 V did not recover at any corner within 178 us, the dip to 0.3 V took 107 us at tt and 56 us at ff
and did not recover at ss, and the dip to 0.7 V took 18.0 us at tt and 28.7 us at ss.

Stage 3 out of headroom at the top codes
----------------------------------------

Stage 3 drove R_G single-ended from one drain, so out's level was half the tail in R_G, 0.06 V at
code 0 and 0.87 V at code 31 (0.97 V at ff 1.98 V 70 C). The cascode gates were a fixed 0.18 V.
At ff and code 31 the pair's drain sat at 1.13 V, so the output cascode had 0.16 V of V_SD before
any signal, and at 160 mV rms out it fell to 25 mV over a cycle: THD 6.4 % at ff against 1.2 % at
tt. At ss 1.62 V 0 C the t3 tail's upper device had 74 mV. No fixed cascode bias fixes this, because
the output's top excursion (0.97 V + 0.23 V) needs the pair's source at 1.44 V at ff, while the
tail's compliance at ss caps that node near 1.35 V for the same stage 2 common mode.

Fix: the n-side current is mirrored into out, so the tail no longer sets out's level. A separate
DAC output io sets it to io R_G (0.52 V to 0.63 V over the corners) at every code, half the tail
gives the same gain, and the upper devices of the tail's self-cascodes were halved in width so they
take more of the tail's V_SD. The headroom table under *Gain stages* gives every device's margin.

Plain nfet mirror in stage 3: second harmonic
---------------------------------------------

The figures of this entry come from scratch copies of the THD bench on the mirror's candidates (not
kept), between revisions a0243d9 and b84599e. The first mirror (W = 32 um, L = 4 um, no cascode) gave THD 1.02 % at ss 0 C and code 31 (160 mV rms
at out), 0.63 % of it second harmonic. A run with a current probe in each branch showed the mirror's
input current clean (0.012 % second harmonic) and its output 0.63 %: the output's V_DS follows out
while the diode's stays put, and with an effective Early voltage near 26 V the product of signal
current and signal voltage lands at twice the tone. A longer plain mirror (L = 8 um) gave 0.43 %.

Fix: a self-cascoded mirror (W = 32 um, L = 8 um below, W = 256 um, L = 2 um above) and io from 30 to
36 units, which keeps the mirror's output 0.29 V above vss at ss at the bottom of the swing: 0.13 %
second harmonic and 0.70 % THD at ss.

Stage 2 range 0 compression
---------------------------

At code 0 with 35 mV rms on the electret, stage 2's range 0 pair (1/16 of the range 1 pair at 1/16 of
its tail) sees about 48 mV rms, against a linear range of about 0.11 V, and the chain's THD was 3.6 %
at tt and 4.1 % at ss on the model, the third harmonic alone 3.4 % on the transistors at tt.

Fix: the range 0 pair is a quarter of the range 1 pair on two tails of 1.25 uA, one per source, with
275 kOhm between the sources (g_m R_s = 3). Its gain is a quarter of the bare pair's, so the range
step is unchanged, and its linear range is about four times wider. THD at 35 mV and code 0 is now
1.39 % at tt, 1.60 % at ss and 1.14 % at ff on the transistors, set by stage 3's small pair.

Step from code 15 to 16 over 2 dB at ff
---------------------------------------

With stage 3 mirror-loaded but still one small and one large pair, each pair's density spanned 3.3
times over its eight codes. At ff 70 C g_m/I_D falls with density faster than at the other corners
(n U_T rises from 58 mV to 65 mV between 0.01 and 0.1 uA per square), so within each range the gain
error ran from +0.30 dB at code 0 to -0.18 dB at code 15, and the step from 15 to 16 was 2.10 dB at
ff, over the specification's 2 dB.

Fix: one pair per tail group, each at 0.2 units per um of pair, so every group runs at the same
density and only the fine bits move it. The step from 15 to 16 is now 1.61 dB at ff.

Gain error over the corners
---------------------------

The stretch row asks for 0.5 dB at every corner; the gain at ss sits about 0.6 dB below the gain at ff
at every code (stage 3 alone moves 0.5 dB between them at code 0, from the n U_T of its pairs against
the reference's). The weights were centred on the three corners together, with these results from
the gain bench (``signoff sim``, schematics, input stage extracted; the first three on uncommitted
states between revisions a0243d9 and b84599e, the last on b84599e itself):

.. csv-table::
   :header: Attempt, "tt / ss / ff (dB)", Largest step at ff

   "two pairs in stage 3, groups 9 + 9 and 34 + 37, fine 6 + 8 + 9", "0.17 / 0.35 / 0.46", "2.10 dB (missed)"
   "pair per group, groups 9 + 9 and 36 + 36, fine 6 + 7 + 9", "0.34 / 0.65 / 0.38", "1.85 dB"
   "pair per group, groups 9 + 9 and 37 + 35, fine 6 + 8 + 9", "0.30 / 0.47 / 0.56", "1.75 dB"
   "pair per group, groups 9 + 9 and 36 + 36, fine 6 + 8 + 9", "0.22 / 0.47 / 0.43", "1.64 dB"

The last is built. Its worst code at ss is 0.47 dB, so the stretch row has 0.03 dB to spare there.

Operating point at code 31 at ss with tight tolerances
------------------------------------------------------

The rated-level THD bench first carried the THD bench's tolerances (reltol 1e-4, vntol 1e-7,
abstol 1e-13). Started from scratch at code 31 at ss 1.62 V 0 C, its operating point failed gmin and
source stepping and fell back to the transient one, which left the servo far from its null (out at
0.185 V) and gave 25 % THD. At the default tolerances the operating point converges and code 31 gives
0.70 %. Codes 15 and 0 gave the same THD to four figures with either tolerance.

Fix: the rated-level bench uses the default tolerances. The bench still voids a run whose operating
point falls back, as every bench does.

Model from block benches
------------------------

These were met while moving the model's fit from the chain to block benches
(palmic/modelbench.py, benches/model).

.. csv-table::
   :header: What failed, Cause, Fix

   "On the mirror-loaded stage 3 the old fit still met model_gain, with stage 3's tail read as 22.5 uA at every code (``signoff sim`` at tt, revision b84599e)", "The fit took the tail from out's DC level, which now sits at io R_G whatever the code, so the model's linear range for stage 3 was about nine times too wide: 0.23 % of third harmonic from stage 3 at 35 mV against 1.39 % at out on the transistors", "Tails from the DAC bench and V_L3 = 2 n U_T from the g_m/I_D law; at tt the law gives 1.28 % against 1.17 % from stage 3 alone on the transistors"
   "The stage 3 bench's run was void at ss 1.62 V 0 C", "Its operating point in power-down, taken for the standby current, did not converge (gmin and source stepping failed)", "Standby from a 100 us transient in which pd rises at 5 us, in every block bench"
   "Standby of the input stage read 54 nA at ff 1.98 V 70 C", "Only pd was raised, and with fast low the input stage's logic and clamps, its only devices on vdd, draw that much at ff, as they do awake", "pd and fast rise together, as the sequencer leaves them in power-down; 38 pA at ff (model bench, revision d5ff063)"

On the present circuit the stretch row model_thd_35mv is met, at 1.48 % at tt, 1.69 % at ss and
1.25 % at ff (model bench, revision d5ff063). Stage 3 now sets the chain's distortion at code 0, and
the model reads it about 10 % high.

Two symbols on one spot in the DAC schematic
--------------------------------------------

The second range 0 tail group (M24n) was first placed at the spot of a gate clamp (M21b) in
cells/gain_dac.sch, so their pins landed on each other and xschem joined unrelated nets (it exited
with status 10, and make stopped). No simulation ran on that netlist.

Fix: the group was moved to a free spot, and each new device of this revision was checked in the
netlist for its intended nodes before any bench ran.

Out's level and the range step held over mismatch
-------------------------------------------------

These were met while moving the servo from o2 to out, replacing the degenerated range 0 pair and
cascoding io. Runs are ``signoff sim`` of the servo, thd and wake benches and a short points deck
(operating point and 1 kHz gain at every code) on the schematics, with the kit's mismatch where
samples are named, at the revisions between 9dd1c6f and this one.

.. csv-table::
   :header: What failed, Cause, Fix

   "Servo on out, attempt 1: OTA tail scaled per stage 3 group (8 to 1 eighth units). At ss one sample ran its integrator into the rail at code 0 and out stayed 15 mV below rep; at code 31 it latched at out = 0.14 V", "The OTA's offset at out, 24 mV on that sample, needed twice that at o2 at code 0 (stage 3's gain 0.5), beyond the injection's range. With 4x larger OTA devices the fast-settle margin at code 31 fell to 52 deg at tt and 44 deg at ff, because the OTA's inner nodes ran at 10 nA", "Tail kept whole; the code's scaling moved to the division into x"
   "Attempt 2: division into x scaled per group in both modes (extra diodes on y1 and y2). Fast-settle margin at code 31: 44 deg at tt, 33 deg at ff, 53 deg at ss", "The pull-up's input node f and the sink stack carried 1/8 of their current at code 31, and f's pole fell to about 8 kHz, beside the 6 kHz crossover; a pull-up scaled on its copy side put 44 um2 of gate on f and cost code 3 its margin too", "Division scaled in normal mode only; in fast-settle 1/256 at every code and a larger capacitor on x (attempt 3)"
   "Attempt 3 with one rep unit: over mismatch at ss the gain at code 0 was 1.9 dB low on one sample, with o2 held 40 mV off balance", "One master unit against io's 36 and a servo offset of about 10 mV left up to 0.4 uA for stage 3's pair to sink at code 0, where its tail is 1.2 uA", "Six rep units into six R_G-sized segments, and the servo's offset cut (next row)"
   "Null at out spread by 15 mV (1 sigma) over six samples at tt; neither a 16x larger OTA pair nor 4x larger mirrors moved it", "Both y nodes carry the rest current of MPQ1 and MPQ2 (about 40 nA), and the pull-up's ratio error times that current is referred to the OTA's input at full size", "Rest current cut to 1/8 unit and a 4:1 pull-up of 0.42 um x 0.5 um units: spread 3 to 8 mV; thd_mismatch at tt 0.72 % worst of six (1.18 % before)"
   "Pull-up of one 1.68 um device against one of 0.42 um gave a crossover of 16 kHz and a null of 1 mV", "At L = 0.5 um the current does not scale with W, so the ratio was far from 4", "Four 0.42 um units against one"
   "Extra y diodes at L = 0.5 um gave a third of the current their W/L promised (normal crossover at code 31 of 31 Hz against 12 Hz at code 3)", "Short-channel devices in weak inversion", "W scaled by 3.2 from that run: 13, 26 and 52 um"
   "Wake at ss: out stayed at 0.13 V for over 1 ms after enable, dc error 340 mV", "In power-down x was reset to ref, which is 0 V then; after pd fell x had to climb 0.4 V, and with the larger fast capacitor the loop slewed at 0.3 V/ms", "The reset T-switch is held about 15 us past power-down by a stretch node, so x starts at ref: wake dc error 0.3 to 1.6 mV at the three corners"
   "vdd's gain to out stayed at -33 dB at code 0 with io cascoded", "ib itself moved 4 %/V with vdd through the reference's K branch, and every current with it", "Self-cascode on the K branch and longer upper devices in the DAC's master copies: -47 dB to -49 dB. Longer upper devices on every nfet copy hung 50 pF on ib and made 1 kHz worse than 100 Hz, so only the master's were lengthened"
   "The degenerated range 0 pair (g_m R_s = 3) let the step from code 15 to 16 fall to 0.87 dB over mismatch at ss", "Range 0's gain moved as 0.75 times any error in its tail, g_m/I_D or R_deg, which range 1 did not share", "Undegenerated quarter pair on a quarter of o1 from a res_high_po string: 1.20 dB to 1.70 dB over four samples at ss"
   "Fast-settle margin 59.8 deg on one of six samples at ff with CS 19 um square (servo bench, ``signoff sim`` with six samples at revision 20aeaf1)", "The fast crossover at code 31 spread from 4.1 kHz to 8.7 kHz over mismatch, close to the pull-up's pole", "CS 21 um square: 65.3 deg to 71.6 deg over the same six samples, 70.1 deg worst nominal"

CI's time on two cores
----------------------

A fresh clone took 124 minutes on two cores, over the 120-minute limit. Nearly all of it goes into
operating points. These were tried on the gain bench's deck at tt (one ngspice, KLU) as the signoff run of revision
ebd1567 wrote it, whose circuit is the one of 70c7cbc, and did not make an operating point cheaper:

.. csv-table::
   :header: What was tried, What it did

   "ngspice's default dynamic gmin stepping (the benches' setting)", "631 Newton iterations at code 0 and 1,068 at code 31, about 2 s and 3.5 s. Half of them go into a fold near 4 nS of diagonal gmin, where the reference's start-up node x falls from 1.8 V to 0 V and the whole chain moves with ib"
   "Plain Newton with up to 3,000 iterations, with or without nodedamping", "Did not converge"
   "Nodesets on every node from code 0's solution", "Code 0 in 7 iterations, but code 31 fell back to gmin stepping (1,180 iterations)"
   "Nodesets on the 291 nodes that move by less than 10 mV from code 0 to code 31 (or 321 that move by less than 0.3 V)", "46 (44) of the 64 points fell back to gmin stepping: 47,047 iterations for the 64, slower than without"
   "gminfactor from 3 to 1e8, itl2 from 20 to 200, vntol 10 uV, abstol 10 pA", "629 to 1,065 iterations at code 0: no gain"
   "Device bypass", "Dynamic gmin stepping failed"
   "spice3 gmin stepping (gminsteps 12 or 30), source stepping", "Failed; out at 0.15 V"
   "Transient operating point (optran) of 20 us to 1 ms", "out 30 mV to 60 mV off the DC solution: the servo had not settled"

ngspice solves each analysis's operating point afresh, so the cost was cut elsewhere, with every
row, limit and sample kept: THD and tone transients in 4 us steps (250 a period; THD moved by at
most 0.0005 % against 1 us steps), the start-up bench in 0.5 us steps (start times moved by at most
0.16 us against a 50 us limit), the supply's gain in a psrr bench of its own (two operating points
at each corner, where the points bench had run all 40 of its operating points at tt and ff for it), one ac giving both supply
frequencies, no operating point spent on the supply's value in the gain bench, and stage 3's
standby window in the model bench cut to 10 us: its 100 us transient took 170 s to 260 s a corner
because the DAC's floating tails cost about 15 Newton iterations a time step, while gm_stage3 draws
nothing from vblock by construction. The wake clock with 1 us edges in place of 10 ns saved 15 % of
the wake bench but moved fast's fall by 0.7 us against the tone and wake_dc by 0.013 mV, so the
edges were kept.

Wake at 70 C on typical and slow parts
--------------------------------------

The wake rows ran at the three sign-off corners only, where slow parts are cold. At 70 C and 1.98 V
the output DC after a wake missed 2 mV on typical and slow parts: wake_dc_hot read 6.98 mV at tt and
26.83 mV at ss (``signoff sim`` of the wake_hot bench on the circuit of 760854d, nominal parts).
Runs are ``signoff sim`` on nominal parts, with the input stage extracted, unless samples are named:
attempt 1 on the rows' revision da1b375 with CS alone moved (not committed), attempt 2 on d5261aa and
attempt 3 on d3e05a4.

.. csv-table::
   :header: What failed, Cause, Fix

   "wake_dc_hot 6.98 mV at tt and 26.83 mV at ss, 1.98 V 70 C", "The stretch that holds x's reset ends 3 us to 5 us after pd at 1.98 V and 70 C, because the reference's start-up overshoot empties it. ref was then 72 mV to 83 mV above its final level, x started that far from its null, and fast-settle, slewing at about 0.3 mV/us, had not reached it when fast fell", "Attempt 1: CS's lower plate on ref, so x follows ref while it settles. wake_dc_hot 1.78 mV at tt and 2.10 mV at ss, 1.98 V 70 C (wake bench, four wakes)"
   "After attempt 1, 2.10 mV at ss 1.98 V 70 C", "The fast and normal nulls at code 31 differed by -0.88 mV (tt) to -1.33 mV (ss) at 70 C. Junction leakage into x and w is multiplied by the division, 256 in fast-settle and 2048 in normal mode at code 31. With the junctions of the five devices on x and w removed from the netlist the shift at ss 1.98 V 70 C fell from -1.26 mV to -0.37 mV", "Attempt 2: the bodies of MSW, MSH and MT1 in an isolated p-well, and MXCA's drain shared by two fingers. Null shift -0.60 mV, wake_dc_hot 1.31 mV worst"
   "With the bodies on h, h sat up to 0.29 V above x and mid in power-down and early in each wake (found by the review of the change, over mismatch at ff and nominal at ss 70 C)", "In power-down MSH ties h to w, which CB holds near its last null, while the reset pulls x and mid to ref, near 0 V", "Attempt 3: the bodies on mid, the T-switch's middle node, which is at x while reset and at h otherwise. The same wake and servo figures. Left: during the stretch after pd, w and h fall below mid while the follower recharges CB, by up to 0.35 V (above 0.1 V for 1 us to 15 us) when CB has emptied in a standby of a second or more at 70 C"
   "With the kit's p-well to deep n-well diode on mid, each wake run took over 15 minutes where it took 2", "The diode's model carries a series resistance of 0.9 nOhm, and its internal node stalls the transient", "The well is a 16 fF capacitance estimate to vdd, like the wire loads, and its leakage of about 0.1 pA at 70 C is not simulated. A copy of the diode's card with the series resistance removed, tried in place of the estimate at ss 1.98 V 70 C, moved out's mean in the wake window by 3 uV"

Over mismatch the wake still misses 2 mV on some parts at every corner tried: at ss, at ff, at tt
1.62 V 70 C, and at tt 1.80 V 27 C on parts beyond the five samples that wake_dc_mismatch judges
there. Five samples of the wake bench on d3e05a4 gave 3.27 mV and 2.22 mV (samples 2 and 3) at ss
1.62 V 0 C, 2.23 mV and 2.17 mV (samples 2 and 4) at ff 1.98 V 70 C, and 2.80 mV (sample 2) at ss
1.98 V 70 C. On ec26070 five samples at tt 1.62 V 70 C, a condition no run had tried over mismatch
before, gave 2.31 mV on sample 2, with the same cause. Before attempt 1 the same seeds gave 3.25 mV,
4.08 mV and 43.9 mV on sample 2. The cause is the spread of the shift between the fast and normal
nulls over mismatch (about 0.7 mV sigma at ss 1.98 V 70 C, six samples of the servo bench on
d5261aa), which these attempts leave as it is. It is not repaired, and it is listed in
signoff/pending.

CI's time after these changes
-----------------------------

With the wake_hot bench, a fresh clone of b5c2c46 took 4,900 s on two cores, over the 75 minutes
CI aims at there (1,446 s on eight cores). The start-up bench's 10 ms ramp in 5 us steps saved about
100 s of the 410 s that wake_hot adds. These were tried and did not help, on decks of that run:
the wake transient in 4 us steps (four wakes in 156 s to 198 s a run against 173 s to 194 s, beside
other jobs), a nodeset of the reference's start-up nodes s, x and r for the gain bench's operating
points (13.0 s and 14.3 s for four against 14.4 s), and itl2 = 400 for the model bench's ceiling sweep
(120 s against 121 s for the stage 3 deck). In that deck at tt the standby transient takes 77 s and
the ceiling sweep 51 s. A later fresh clone of 4ded395, with the same netlists and signoff
figures, took 3,874 s on two cores, inside the 75 minutes, and the cause of the difference between
the two runs was not traced. Fresh clones of edbe6ee and 0078440 on 2026-12-25, whose netlists are
those of 4ded395 and whose benches differ from it in one line that reads the wake's tone, took 1,106
s and 1,572 s on eight cores, and 0078440 took 8,357 s on two, over the 120 minutes CI must pass
within; the three runs wrote identical values.csv files. Its cause is the machine's speed, not the
benches: after that run, alone on one idle core, the gain deck of sample 3 at tt took 305 s and the
noise deck at tt 62 s, where they took 104 s and 13 s in the edbe6ee run beside seven other jobs.
Not repaired: the two-core time has no margin for a slower machine.

Model's shipped defaults 3.5 dB low
-----------------------------------

The model file gives the model bench's tt fit as its default parameters, but the bench fits every
parameter at its corner before it compares, so the defaults that a user gets were never judged. Run
with no parameter given against the transistor chain at tt (``signoff sim`` of the model bench at
tt on 8d933f9, which adds that run and the row model_defaults_gain), the model of 92632df read low
at every code: 3.488 dB at code 16, 3.454 dB at code 0, 0.11 dB to 0.16 dB at codes 12 to 15 and
28 to 31.

Cause: the defaults came from a tt fit made before the DAC's io and replica were cascoded and the
servo moved onto out. io3 was 11.24 uA where io is now 10.55 uA, while rep_level (0.528 V) was
already the new one, so io3 R_G (0.562 V) stood 34 mV above rep_level. The model's servo holds out
at rep_level, so it unbalanced stage 3's pair by most of its tail where the tail is smallest, which
cuts g_m3 most at codes 0 and 16. Other defaults were stale as well, among them vlin2 (0.96 V
against 0.44 V), servo_fast_hz (8.1 kHz against 3.8 kHz) and gm_id3_slope (-0.35 against -0.24).

Fix: every fitted default is now the tt fit of 8d933f9, to four digits. The same run on the new
file gives model_defaults_gain 0.023 dB (code 15), against 0.025 dB for the model fitted in the
run (model_gain). The row stays, so that the defaults are judged in every signoff run.
