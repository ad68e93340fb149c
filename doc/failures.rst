Design failures
===============

Each entry says what failed, why, and what was changed.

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

Fix at typical: the range 0 tail is set below 10/15.85 uA in the DAC to restore 24 dB. The spread
over the corners remains and is carried into corner closure.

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
