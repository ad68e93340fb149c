Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by hand; nothing was simulated in the review. A second reading of the plan added
four more cases (C1 to C4). The table keeps each failing case, its severity, the fix, and the test
or run that covers it now. "Signoff" names a row of the signoff configuration, which CI runs at all
three corners unless the row says otherwise.

.. csv-table::
   :header: Case, Severity, Fix, Covered by
   :widths: 30, 8, 32, 30

   "R1: the input mute stored the tone on the coupling capacitor, a DC step of 3 mV to 150 mV at the output when fast fell", serious, "Series nfet between the clamp node and the gate, opened in fast; a second nfet shorts only the gate side; bias and clamps on the pin side", "Wake bench on both inputs (rows wake_dc, wake_amplitude), in CI"
   "R2: fast-settle too slow at ss 0 C, about 7 mV left at 400 us", serious, "Fast-settle removes the 37 pF integrating capacitor from x (a follower keeps its plate at the level of x), so the loop crosses unity about 500 times higher (5.4 kHz at ss 0 C, servo bench); the servo senses stage 2", "Wake bench at ss_1v62_0c and its mismatch samples (wake_dc_mismatch); servo bench in both modes (servo_margin)"
   "R3: a short drop of en restarted the chain without fast-settle, 105 mV off at 400 us", serious, "pd, fast and ready are flop outputs; en low sets pd and fast and clears synchroniser and count at once; release on the clock", "sequencer_bench: drops of en of 3, 5, 15 and 95 us before and after ready, a 5 us drop during fast-settle and a 5 us drop of rst_n; ``make wake-glitch``: the wake bench at typical with a 5 us drop of en after ready, recorded below"
   "R4: compression and output resistance broke the step from code 15 to 16 and the gain at code 31", serious, "Cascoded stages 2 and 3; DAC output mirrors in strong inversion with L = 4 um; every g_m device on the g_m/I_D plateau; stage 2's range 0 pair at the same density as its range 1 pair; stage 3's coarse DAC weights lifted against its compression", "Gain bench at every corner and its mismatch samples (gain_error, step_min, step_max and their mismatch rows); inversion coefficient and Early voltage of each pair in *Devices*"
   "R5: the servo input could not follow stage 3's output level", serious, "The servo senses o2p against o2n, whose common mode is fixed at every code", "Servo bench (servo_margin) and wake bench at ss_1v62_0c"
   "R6: leakage on the integrating node moved the normal-mode null", serious, "Subtraction before division, one 1/256 nfet divider on both modes, T-switch reset whose middle node the follower holds; see R11", "Wake bench at ff_1v98_70c (wake_dc); the servo bench prints the non-scaling current on the integrating node in pA at every corner (1.6 pA at tt, 3.4 pA at ff 70 C)"
   "R7: the start-up row could not be met on a ramp timed from its start", moderate, "Ramps are timed from vdd crossing 1.62 V, and a 10 ms ramp is added", "Startup bench (reference_startup); the planted fault that opens the start-up device"
   "R8: THD margin thinner than planned", moderate, "Stage 1 degenerated, g_m R_s = 1; stage 2 and 3 pairs of 560 um2 to 2,100 um2", "Thd bench (thd, thd_mismatch)"
   "R9: stage 3's tail noise missing from the noise table", moderate, "DAC output mirrors in strong inversion, RC-filtered gates", "Noise bench (noise); its post script prints the five largest devices and their share of the output noise power at every corner"
   "R10: budget corrections (injector current, DAC overhead)", moderate, "Injector rest current cancelled by matched sinks; DAC overhead measured at 4.7 uA", "Current bench (supply, standby)"
   "C1: stage 2's pair and cascode ran out of headroom in range 0 at ff 70 C", serious, "Foot resistor of 7.5 kOhm under stage 1's loads lifts stage 2's gates by 0.15 V; stage 2's range 0 pair has its own, smaller devices at the same density, so its V_SG does not fall with the tail", "Gain bench at ff_1v98_70c (gain_error, step_max)"
   "C2: unmuting stepped the input by its leakage times 1 MOhm", serious, "in_mic is biased through 100 kOhm; the electret source model carries 50 pA of leakage through its coupling capacitor", "Wake bench on the electret (wake_dc)"
   "C3: the wake error depends on the tone's phase when fast falls", serious, "The wake bench times enable so that fast falls at a rising and at a falling zero crossing of the tone on each input and reports the worse", "Wake bench (wake_dc, wake_amplitude)"
   "C4: no gain run used the extracted input stage", serious, "From layout on, the gain bench must run input_stage's extracted netlist at every corner and say so", "Every row of the whole preamplifier simulates the extracted input stage (signoff/palmic_preamp.toml gives it its layout), and the block configuration signoff/input_stage.toml runs stage_crosstalk on it at every corner"

Review of the first cut
-----------------------

The first cut was read again, with single benches run at one corner each. Its findings R11 to R16
and their fixes:

.. csv-table::
   :header: Case, Severity, Fix, Covered by
   :widths: 30, 8, 32, 30

   "R11: the wake DC miss was ngspice's gmin on pA divider stacks, and the physical null held only by luck at ff 70 C", serious, "gmin 1e-15 for every bench; servo with one path from the OTA to the integrating node in both modes, fast-settle by switching a 37 pF capacitor whose plate a follower holds at the integrator's level, one 1/256 nfet divider, finite DC gain of about 60 dB", "Rows wake_dc and wake_dc_mismatch at every corner and sample; the servo bench's null in both modes, their difference and the non-scaling current in pA; a block testbench (removed with the o2-sensing servo) with every divider junction doubled (-21.4 uV against -20.4 uV at ff 70 C)"
   "R12: every tail shares the reference's mismatch, 2.1 dB to 3.0 dB low on one sample", serious, "Reference core of 252 um2 devices, the K branch closed through the DAC's input diode so no copy adds mismatch, self-cascoded copies; ib within 1.03 % of its mean over 30 samples (make ib-spread); later repaired by R17: the range 0 tail is now eight units (t2bp and t2bn of four each), each stage 3 tail group has its own pair", "Rows gain_error_mismatch, step_min_mismatch, step_max_mismatch; make ib-spread"
   "R13: at ff 70 C stage 3's small tails leave the reference's density, codes 0 and 16 1.4 dB high", serious, "A second stage 3 pair of a quarter size carries codes 0 to 7, so both pairs stay between 0.02 and 0.07 uA per square", "Gain rows at ff_1v98_70c; make crossings"
   "R14: at ss 0 C every tail 3 % low against ib", serious, "Self-cascoded nfet units and stage 3 line, so every copy sits at its diode's drain voltage; tails within 0.6 % down to 0.25 V", "gain_error at ss_1v62_0c; make crossings"
   "R15: function rows from a settled .ac, and a startup bench that could not fail", serious, "function rows from the 2 kHz tone's gain in the wake transient after the sequencer woke the chain; startup with gear integration against the operating point, failing when the reference runs before pd falls, time interpolated", "Rows function, function_typical and reference_startup; the planted start-up fault; tests of the post scripts"
   "R16: the input at 1 % THD falls 15 times from code 0 to code 16", moderate, "The model carries each stage's compression as a tanh over a fitted linear range, and stage 3's swing limit; the datasheet gives the input and output at 1 % THD per code (17.6 mV to 2.0 mV at the input at tt)", "``make model-levels`` (*Model levels at 1 % THD*): the transistors at the model's 1 % input give 0.95 %, 0.98 %, 0.78 % and 1.15 % at codes 0, 8, 16 and 31"

Review of the signed-off chain
------------------------------

The signed-off chain was read again at ss 1.62 V 0 C and ff 1.98 V 70 C, with extra decks where no
row looked. Its findings R17 to R22 and their repairs follow; the figures in the last column are from the
fresh-clone signoff run of revision ea23856. The repairs changed stage 3's topology
(a mirror-loaded stage with its own output level) and stage 2's range 0 pair; those changes were
checked here against R17 to R22's cases and every row, and were not put to a separate review of
their own.

.. csv-table::
   :header: Case, Severity, Fix, Covered by
   :widths: 30, 8, 32, 30

   "R17: stage 3 out of headroom at the top codes, THD 6.4 % at ff and code 31, the t3 tail's upper device at 74 mV at ss", serious, "Stage 3's n side mirrored into out (self-cascoded nfet mirror), out's level set by a separate io current to io R_G at every code; half the tail for the same gain; b3 at 0.1 V; headroom table in *Design*", "Rows thd_code31 and thd_code15 at every corner (0.48 % to 0.70 % and 0.21 % to 0.33 %); ``make headroom`` (every saturated device above max(V_DSsat + 50 mV, 4 U_T) over the swing at ss and ff); 1 % THD table of the datasheet, worst of three corners"
   "R18: the crosstalk figures were the simulator's floor", serious, "Both crosstalk decks put a package between board and die: 30 fF between the input pins, 0.5 pF per pad, a vss bond of 0.15 Ohm and 3 nH; the bare-die figure is printed as on_die_worst_db", "Rows crosstalk and stage_crosstalk judge the packaged figure (about -106 dB at every corner)"
   "R19: model_gain compared the fit with its own data", serious, "Every model parameter from block benches at the row's corner; stage 3 from its even fine codes with the odd codes from the DAC's ratios and a fitted g_m/I_D law", "Row model_gain over all 32 codes, half of them predictions; the predicted codes' worst printed on its own"
   "R20: 102.5 uA at ff 70 C", moderate, "The mirror-loaded stage 3 needs half the tail: 72 uA at tt and 93 uA at ff at code 31", "Row supply_corners (at most 100 uA at every corner) and row noise_5uv (4.1 uV)"
   "R21: after a supply dip with pd low the start-up kick stayed disarmed", lesser, "A node that keeps its charge through a dip empties the start-up sense node once vdd falls a threshold below it, so the kick fires on recovery (0.23 nA more standby at ff)", "Startup bench with dips to 0 V and 0.7 V for 50 us (reference_startup, the worst of five runs); the planted start-up fault"
   "R22: gain over mismatch judged at tt only", serious, "R17's headroom; one stage 3 pair per tail group so every group runs at the same density; weights centred on the three corners", "Rows gain_error_mismatch_ff, step_min_mismatch_ff and step_max_mismatch_ff over ten samples at ff_1v98_70c; ``make gain-mismatch`` (*Gain over mismatch*, 30 samples at tt and ff)"
   "R23: out's level and stage 3's operating point were open loop; the servo's residual at o2 reached out times stage 3's gain (out at code 31 between 0.43 V and 0.71 V over 30 samples at tt, THD at code 31 up to 2.2 %)", serious, "The servo senses out against rep, a replica of io R_G (six master units in six segments of R_G's size), and still injects into stage 2's outputs; normal-mode division scaled with stage 3's tail group so the crossover stays near 12 Hz at every code; fast-settle at 1/256 with a larger capacitor on x; a small rest current and a 4:1 pull-up for a null spread of 3 mV to 8 mV at out; the reset of x stretched past power-down", "Rows out_step_mismatch (at most 10 mV between codes 0, 15, 16 and 31) and thd_code31_mismatch (1.5 mV rms at code 31, at most 1 %), each over ten samples at ss_1v62_0c; servo_margin at codes 31 and 3; wake rows; ``make gain-mismatch`` records out's level and THD over 30 samples at ss"
   "R24: the range step was no longer a ratio; over mismatch at ss the step from code 15 to 16 fell to 0.87 dB and the gain erred by 1.29 dB", serious, "Range 0 pair undegenerated at a quarter of the size and tail, on a quarter of o1 from a string of eight equal res_high_po segments: the step is 4 x 4 again", "Rows gain_error_mismatch_ss, step_min_mismatch_ss and step_max_mismatch_ss over ten samples at ss_1v62_0c, on the points bench's operating points and 1 kHz points"
   "R25: io was an uncascoded array on out; vdd reached out at -32 dB", moderate, "io and the rep units self-cascoded as the tails are; the larger path was the reference current's own supply sensitivity, so the reference's K branch got a self-cascode and the DAC's master copies longer upper devices", "Row vdd_to_out (at most -46 dB at codes 0 and 31, 100 Hz and 1 kHz) at every corner"
   "R26: the model's odd codes were not predictions; its ceiling and offset were missing", moderate, "Each code's stage 3 tail from its unit count times unit currents fitted at the even codes; the p-side cascode's ceiling fitted from a sweep; an offset parameter at stage 3's input; the model's servo holds out at the replica level", "Row model_gain over 32 codes with the odd codes predicted (predicted_error_db printed); *Model* in the design notes lists what is fitted and what is predicted"

The review's notes are answered in the datasheet: out's level per code and corner, and the supply
rejection at codes 0 and 31, come from ``make supply`` (*Output level and supply rejection*). Out's
level no longer moves with the code (within 2 mV), so a code step no longer steps the following
high-pass. The wake rows still judge 400 us to 1400 us only.

Result of ``make wake-glitch``
------------------------------

Run by ``make wake-glitch`` at tt, 1.8 V, 27 C on the schematic netlists (input stage included),
2026-12-23, at revision e1e9c5a. Enable dropped for 5 us between two clock edges, about 220 us after ready. The
sequencer powered the chain down and woke it afresh: fast fell 274.5 us after enable came back, and
over 400 us to 1400 us the output DC was 0.29 mV from its settled value and the 2 kHz tone's
amplitude within 0.016 dB, against 2 mV and 0.5 dB. The glitch case of R3 is therefore met.

Review of the replica servo and the quarter-divided range 0 pair
-----------------------------------------------------------------

The change that answers R23 to R26 was read again by reviewers who had no part in it, with the aim
of breaking it. The servo now senses out against rep, a replica of out's level, and still injects
into stage 2's outputs, with a division into x that follows stage 3's group in normal mode and a
larger fast-settle capacitor. Stage 2's range 0 pair is undegenerated on a quarter of o1 from a
resistor string, and io, the replica units and the reference's K branch are self-cascoded.

Every figure below is from revision 20aeaf1 with the input stage extracted and the other blocks as
schematics. The wake, servo, points, thd and current figures come from ``signoff sim
signoff/palmic_preamp.toml BENCH --corner CORNER --samples N`` with the tool's fixed seeds, and
sample N runs with seed N. The rest come from one of those runs' decks with its control block
changed (tone, codes or saved nodes, seed kept), run by ngspice in build/review.

.. csv-table::
   :header: Case, Severity, Evidence, Proposed fix, Covered by
   :widths: 18, 7, 37, 23, 15

   "R27: no wake settles; x starts 0.3 V from its null and fast-settle slews too slowly to reach it", serious, "Wake bench on nominal parts (``--samples 0``): wake_dc 353 mV to 375 mV at tt, 332 mV to 348 mV at ss, 296 mV to 309 mV at ff (limit 2 mV); wake_amplitude 1.3 dB to 8.0 dB; the function rows 1.04 dB at ff and up to 7.9 dB at ss. Two samples at ff (``--samples 2``) gave 37 mV to 380 mV. The nominal ff wake rerun with x saved shows the cause. In power-down the T-switch holds x at ref, and ref itself is at 1 mV. When pd falls, ref rises to 305 mV within 20 us and leaves x 320 mV below it. In fast-settle x then slews at 0.66 mV/us, which is the OTA's saturated current, divided by 256, charging the 19 x 19 um CS. It is still 88 mV low when fast falls. CB joins at that level and the normal-mode loop barely moves it within the millisecond that is judged.", "Keep x reset until ref is up, for example with a reset that the sequencer releases one tick after pd. Also give fast-settle a slew rate that covers the null's spread in 250 us: either let the OTA's current reach x undivided in fast-settle, or bring CS back towards 4 x 4 um and set the fast crossover another way.", "wake_dc, wake_amplitude, function and function_typical at every corner; wake_dc_mismatch"
   "R28: the servo's loop gain, null and margin spread widely over mismatch", serious, "Servo bench at ff with six samples: fast-settle unity at code 31 from 4.14 kHz to 8.65 kHz (6.29 kHz nominal), so the margin falls to 59.8 deg on sample 4 (limit 60 deg). Over the same six samples the null out - rep runs from -8.9 mV to +7.2 mV and the non-scaling current on x reaches 65 pA (5.4 pA nominal). The contributions were not separated. The likely cause is the 4:1 pull-up, whose devices are the smallest in the loop (0.42 x 0.5 um) and carry about 1/256 of a unit deep in weak inversion, where a mirror's ratio error is the whole threshold mismatch over n U_T.", "Pull-up devices of at least 2 um2, which *Design* (*Offset servo*) already found necessary for the first servo, with both sides divided by nfet units only. The rest current can stay small. Run servo_margin over ten samples at ff.", "servo_margin, nominal parts only"
   "R29: the null moves when fast falls at the upper stage 3 groups", serious, "Same servo run: the shift between the fast and normal nulls at code 31 runs from -1.77 mV (sample 2) to +0.24 mV at out, -0.54 mV nominal, against -16 uV to -30 uV at code 3, where normal mode adds no diode. The extra L = 0.5 um diodes on y1 and y2 give each side its own division in normal mode only, so the single path of R11 is gone. Sample 2's shift alone takes most of the 2 mV wake budget once R27 is repaired.", "Scale the normal-mode crossover with switched MIM segments of CB per stage 3 group and leave the divider alone, so that both modes divide through the same devices.", "null_shift_uv of the servo bench, which no row judges; wake_dc_mismatch"
   "R30: out's level follows the signal", moderate, "The sensing pair sees out's whole swing, while by our estimate the rest current limits its linear range to about +-9 mV. A saturated OTA whose two output currents differ rectifies the tone. On ss sample 1 at code 31, with a 100 ms transient, a 0.71 mV rms tone at 1 kHz moved out's mean 8.3 mV from rep, still rising. Adding half that amplitude at 2 kHz (peaks +153 mV and -78 mV) moved it 19.7 mV. On ss sample 5 at thd_code31's 1.5 mV rms, out's mean went from -4.2 mV at 7 ms to -13.0 mV at 100 ms, still moving, and THD rose from 0.863 % to 0.941 %. The row reads the first 7 ms only.", "Sense out through a res_high_po and MIM low-pass that fast-settle bypasses, or degenerate the sensing pair so that its linear range covers out's rated swing. Judge THD at code 31 after the servo has settled (100 ms).", "thd_code31_mismatch, which does not see the drift"
   "R31: vdd reaches out at -46.0 dB at ss on one sample", moderate, "Points bench at ss with six samples: vdd_to_out from -47.65 dB to -46.00 dB (sample 4, code 0, 1 kHz; limit -46 dB), and -46.99 dB nominal. On sample 4 rep moves at -46.5 dB and out at -46.0 dB, while o2 moves at -72 dB. The path is therefore the DAC unit current that io and the replica share, not the chain. Its gain at code 0 rises by about 2 dB from 100 Hz to 1 kHz.", "Find and cut the unit line's supply path at 1 kHz, then run vdd_to_out over ten samples at ss.", "vdd_to_out, nominal parts only"
   "R32: the servo holds out's level by unbalancing stage 3, most at the lowest code", moderate, "Thd bench at ss with six samples: THD at code 0 and 10 mV rms from 0.17 % to 0.77 % (0.19 % nominal). It follows the standing offset at o2 that the servo sets at code 0 to bring out to rep, from the same samples' operating points: 0.9 mV, 1.0 mV, 3.8 mV, 5.8 mV, 9.5 mV and 12.5 mV give 0.17 %, 0.17 %, 0.23 %, 0.47 %, 0.49 % and 0.77 %. Stage 3's g_m is least at code 0, so the same error current between io and the replica needs the largest offset there.", "Correct out's level at out, not at stage 3's input, for example with a servo-driven share of io, and keep the injection at o2 for stage 2's offset. Run thd_mismatch at ss as well as at tt.", "thd_mismatch (tt only)"
   "R33: the quarter divider's noise in range 0", lesser, "Nominal ss, .noise of the points deck: 54.4 uV rms input noise at code 15, of which the eight 200 kOhm segments give 21.6 uV (16 % of the power). At code 31 the range 0 pair is off and the input noise is 4.11 uV.", "None for the rows, which judge noise at maximum gain. If range 0's noise matters, a string of a quarter the resistance halves that share at four times stage 1's load.", "noise and noise_5uv at code 31 only"
   "R34: range step and gain at ss over mismatch (R24), out's level between codes (R23)", sound, "Same points run: every step is between 1.11 dB and 1.71 dB, the step from code 15 to 16 between 1.11 dB and 1.32 dB (1.30 dB nominal), and the gain error is at most 0.86 dB (sample 3, with every code low by 0.41 dB to 0.86 dB). Out's level is 0.471 V to 0.497 V, and it moves at most 1.03 mV between codes 0, 15, 16 and 31.", sound, "gain_error_mismatch_ss, step_min_mismatch_ss, step_max_mismatch_ss, out_step_mismatch"
   "R35: quarter divider's pole and loading", sound, "Nominal ss, .ac of the points deck at codes 15 and 31: the taps fall 1 dB at 234 kHz and 3 dB at 458 kHz against a quarter of o1, and 0.008 dB at 20 kHz. The chain's upper -3 dB edge is 193 kHz at code 15 and 206 kHz at code 31.", sound, "band_high at every corner"
   "R36: supply and standby at ff with the replica and the new cascodes", sound, "Current bench at ff, nominal: 92.4 uA at code 31 (limit 100 uA), standby 0.85 nA, and 1.31 nA with every logic input high.", sound, "supply_corners, standby, standby_logic"

The operating range of x is sound once settled. At ff its null lies 2.5 mV to 15 mV from ref at codes
0, 16 and 31 on the nominal part and on sample 1 (the servo deck's operating point with x held at ref
gives out within 33 mV of rep). During a wake, though, x starts near vss (R27). The lowest codes were
not woken. Their fast-settle crossover is lower than at code 31 (537 Hz to 1.12 kHz at code 3 over the
six ff samples, and less again at codes 0 and 16), and R27 dominates there as well. The wake bench at ss and tt ran on nominal parts only, and
the thd, points and noise figures at tt, any extracted block other than the input stage, the start-up
bench and the model were not run in this review.

Repairs after this review
-------------------------

Each finding against the revision after it, with the run that covers it. "Signoff run" is the whole
``signoff run signoff/palmic_preamp.toml`` of revision ebd1567 (input stage extracted, the rest
schematics), unless a ``signoff sim`` run is named.

.. csv-table::
   :header: Case, Repair, Covered by
   :widths: 15, 45, 40

   R27, "The reset T-switch of x is held about 15 us past power-down by a stretch node that the servo's own bias empties, so x starts at ref once ref is up. The slew itself was left as it is.", "Signoff run: wake_dc 0.55 mV, 0.57 mV and 1.45 mV at tt, ss and ff, wake_dc_mismatch 1.76 mV worst of five samples at tt, wake_amplitude 0.036 dB"
   R28, "CS enlarged from 19 um to 21 um square, which lowers the fast crossover at code 31 to 2.5 kHz to 5.3 kHz over the corners. The pull-up was not enlarged, because its pole must stay above the fast crossover at its rest current; the null's spread stays.", "``signoff sim`` servo at ff, six samples: margin 65.3 deg to 71.6 deg; signoff run servo_margin 70.1 deg worst nominal (ff)"
   R29, "The extra divider diodes are now L = 2 um devices whose gates are switched off in fast-settle. The shift on ff sample 2 stayed at -1.74 mV, so its cause is not the extra diodes' matching, and it is not repaired.", "wake_dc_mismatch at tt (1.76 mV worst, 2 mV limit); the servo bench prints null_shift_uv, which no row judges. Open as a known limit in the datasheet"
   R30, "Not repaired. THD at code 31 after the servo has settled on a tone was not made a row.", "Known limit in the datasheet; thd_code31_mismatch judges the first 7 ms only"
   R31, "Not repaired; the nominal figure has 0.9 dB to spare at ff.", "vdd_to_out on nominal parts at every corner: -46.86 dB worst in the signoff run"
   R32, "Not repaired; the standing offset at o2 that the servo sets at code 0 stays, and thd_mismatch at tt holds it to 0.69 %.", "thd_mismatch over ten samples at tt (0.69 % worst in the signoff run)"
   "R33 to R36", sound, "as above"
   "Wake at 70 C", "The stretch ended before ref settled. CS now sits on ref, and the x and w switch bodies on mid against leakage.", "wake_dc_hot, wake_amplitude_hot at tt and ss, 70 C, 1.62 V and 1.98 V"
   "Model defaults", "The shipped defaults predated io's cascode and read 3.49 dB low at code 16 (model bench on 8d933f9 with the old file). Every fitted default is now the tt fit of 8d933f9.", "model_defaults_gain, the model with its defaults against the transistors at tt, 32 codes"

