palmic-preamp datasheet
=======================

.. The tables between '.. begin' and '.. end' comments are written by python3 -m palmic.datasheet
   from a signoff run; the plots are drawn by python3 -m palmic.plots. Edit the text around them.

palmic-preamp is a two-input programmable-gain microphone preamplifier for SKY130, for an
always-listening acoustic sensor. One input takes an electret microphone with a built-in JFET, the
other a piezo contact pickup, and sel picks one. The gain runs from -6 dB to 40.5 dB in 32 steps of
1.5 dB, the input noise is about 4.2 uV rms from 100 Hz to 10 kHz, and the chain is usable 400 us
after enable, so it can be duty-cycled.

The gain is set by the tail currents of three resistor-loaded PMOS stages in weak inversion, biased
from a PMOS beta-multiplier of the same device type. The slope factor cancels, so every gain is a
device ratio times a resistor ratio, with no trim. An offset servo nulls the chain's DC, and a
SystemVerilog wake sequencer releases power-down and holds the servo in its fast-settle mode while
the chain wakes.

Pins
----

.. csv-table::
   :header: Pin, Direction, Function

   vdd, supply, "1.62 V to 1.98 V"
   vss, supply, ground
   in_mic, analog in, "electret microphone, AC-coupled off chip; biased to vss through 100 kOhm"
   in_pzo, analog in, "piezo contact pickup, direct; biased to vss through 1 MOhm"
   out, analog out, "single-ended output current into R_G = 50 kOhm (res_high_po) and 5 pF to vss"
   sel, logic in, "0 selects in_mic, 1 selects in_pzo; the other input is muted"
   range, logic in, "1 adds 24 dB in stage 2"
   "g3, g2, g1, g0", logic in, "gain bits of stage 3, 1.5 dB per LSB"
   pd, logic in, "power-down, from the sequencer"
   fast, logic in, "servo fast-settle and input mute, from the sequencer"

The sequencer, wake_sequencer, is delivered as RTL and as a routed sky130_fd_sc_hd block:

.. csv-table::
   :header: Pin, Direction, Function

   clk, in, "100 kHz clock"
   rst_n, in, "asynchronous reset, active low; same effect as en low"
   en, in, "1 wakes the chain; 0 powers it down at once"
   pd, out, "to the preamplifier's pd"
   fast, out, "to the preamplifier's fast"
   ready, out, "1 once the output is settled"

Operating conditions
--------------------

.. csv-table::
   :header: Parameter, Value

   Supply, "1.62 V to 1.98 V"
   Temperature, "0 C to 70 C"
   Logic levels, "CMOS; high at 1.62 V or more (a 1.8 V rail), low at 0 V"
   Load, "R_G = 50 kOhm of res_high_po and 5 pF to vss, both part of the application"
   Electret source, "2.2 kOhm behind 1 uF, up to 50 pA of leakage into the pin"
   Piezo source, "4.7 nF"
   Sequencer clock, "100 kHz"

Gain
----

The code is 16 range + 8 g3 + 4 g2 + 2 g1 + g0, and the nominal gain from the input pin to out at
1 kHz is -6 dB + 1.5 dB code: -6 dB at code 0, 18 dB at code 16 and 40.5 dB at code 31. The gain
holds within 1 dB of nominal at every code, both inputs and every corner, and each step is
1.5 dB +/- 0.5 dB. The band reaches from below 50 Hz to above 180 kHz at every code.

.. image:: plots/gain.png
   :width: 600

.. image:: plots/gain_error.png
   :width: 600

Output swing and distortion
---------------------------

Stage 3 drives R_G single-ended from its tail, so the output can swing at most I_t3 R_G / 2 around
its quiescent level, which rises with the fine code (about 0.06 V at the lowest tail to 0.87 V at
the highest). The input that the chain takes at 1 % THD therefore falls steeply from code 0 to
code 16, where the range step moves ahead of the smallest stage 3 tail. The table gives the input
and output at 1 % THD (1 kHz, electret) for every code, from the model, and the transistors' own
figures at codes 0, 8, 16 and 31.

.. begin thd
.. end thd

.. image:: plots/thd_levels.png
   :width: 600

Noise
-----

The input-referred noise at code 31 is about 4.2 uV rms from 100 Hz to 10 kHz, with the electret's
2.2 kOhm included as a noiseless impedance. The density is about 50 nV/rtHz at 1 kHz and falls
towards a white floor near 31 nV/rtHz, so flicker noise dominates below a few kHz. The largest
contributions at tt are stage 2's nfet current sinks and its input pair (the noise bench prints its
five largest devices).

.. image:: plots/noise.png
   :width: 600

Wake and power-down
-------------------

With pd high, every current source is off and the supply current is under 1 nA at ff 70 C. After
en rises the sequencer drops pd on the second clock tick, keeps fast high until tick 28 (280 us),
during which the inputs are muted and the servo's loop is about 400 times faster, and raises ready
at tick 36. A low en, however short, sets pd and fast at once and starts a whole new wake. By
400 us after enable the output DC is within 2 mV and a 2 kHz tone within 0.5 dB of their settled
values.

.. csv-table::
   :header: Event, Clock tick after en rises, Time

   pd falls, 2, "10 us to 20 us"
   fast falls, 28, "270 us to 280 us"
   ready rises, 36, "350 us to 360 us"

.. image:: plots/wake.png
   :width: 600

Electrical characteristics
--------------------------

Every row is judged by ``signoff run signoff/palmic_preamp.toml``. Min and max are taken over the
three corners (tt 1.80 V 27 C; ss 1.62 V 0 C with resistors and capacitors high; ff 1.98 V 70 C
with them low) or over the fixed-seed mismatch samples at tt, and typ is the tt corner. Rows on
transistors simulate the drawn input stage from its extracted layout and the other blocks as
schematics with estimated wire loads.

.. begin run
.. end run

.. begin electrical
.. end electrical

Layout
------

The input stage, with both input pairs drawn common-centroid, covers 45,700 um2 and is DRC and LVS
clean (``signoff run signoff/input_stage.toml``). The other blocks are not drawn yet.

.. image:: plots/input_stage.png
   :width: 600

Known limits
------------

These items are open in this revision (from the project's list of open items):

.. begin limits
.. end limits
