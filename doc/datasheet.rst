palmic-preamp datasheet
=======================

.. The tables between '.. begin' and '.. end' comments are written by python3 -m palmic.datasheet
   from a signoff run; the plots are drawn by python3 -m palmic.plots. Edit the text around them.

palmic-preamp is a two-input programmable-gain microphone preamplifier for SKY130, for an
always-listening acoustic sensor. One input takes an electret microphone with a built-in JFET, the
other a piezo contact pickup, and sel picks one. The gain runs from -6 dB to 40.5 dB in 32 steps of
1.5 dB, the input noise is about 4.1 uV rms from 100 Hz to 10 kHz, and the chain is usable 400 us
after enable, so it can be duty-cycled.

The gain is set by the tail currents of three PMOS stages in weak inversion that drive resistors, biased
from a PMOS beta-multiplier of the same device type. The slope factor cancels, so every gain is a
device ratio times a resistor ratio, with no trim. An offset servo nulls the chain's DC, and a
SystemVerilog wake sequencer releases power-down and holds the servo in its fast-settle mode while
the chain wakes.

The figures in this datasheet, in its text as in its tables, come from the fresh-clone signoff run
of revision 39bc0f0 (input stage extracted, the other blocks schematics) unless another run is
named beside them.

Pins
----

.. csv-table::
   :header: Pin, Direction, Function

   vdd, supply, "1.62 V to 1.98 V"
   vss, supply, ground
   in_mic, analog in, "electret microphone, AC-coupled off chip; biased to vss through 100 kOhm"
   in_pzo, analog in, "piezo contact pickup, direct; biased to vss through 1 MOhm"
   out, analog out, "single-ended output current into R_G = 50 kOhm (res_high_po) and 5 pF to vss, held by the servo at a replica of io R_G (about 0.53 V at tt) at every code"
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
1.5 dB +/- 0.5 dB. On nominal parts the worst code is 0.35 dB from nominal at tt, 0.24 dB at ss and
0.52 dB at ff, where the stretch target of 0.5 dB is just missed. Over ten mismatch samples the gain
holds within 0.58 dB at tt, 0.72 dB at ff 1.98 V 70 C and 0.85 dB at ss 1.62 V 0 C, with steps of
1.12 dB to 1.71 dB. The band reaches from below 50 Hz to above 180 kHz at every code.

.. image:: plots/gain.png
   :width: 600

.. image:: plots/gain_error.png
   :width: 600

Output swing and distortion
---------------------------

Stage 3's output sits at io R_G (about 0.5 V) at every code and swings at most I_t3 R_G around
it, and its pair's linear range is 2 n U_T at every code. The input that the chain takes at 1 % THD
is therefore nearly the same for every code of a range, and falls by the 24 dB range step from
code 15 to code 16. The table gives the input and output at 1 % THD (1 kHz, electret) for every
code, the lowest of the three corners with the model fitted at each (ss 1.62 V 0 C throughout). At
codes 0, 8, 15, 16, 24 and 31 the transistor chain was run at each corner's 1 % input, and the
worst of its THD there is given beside it. THD against input level on the model at tt is drawn
below for codes 0, 8, 16, 24 and 31; the curves of codes 0 and 8, and of 16 and 24, lie on each
other.

The table is for nominal parts. Over mismatch it is checked at two points by rows of the signoff
run: THD at code 0 for 10 mV rms over ten samples at tt (thd_mismatch) and at code 31 for 1.5 mV
rms, about 160 mV rms at out, over ten samples at ss 1.62 V 0 C (thd_code31_mismatch). Both are
within 1 % on every sample in the run named in *Electrical characteristics*, because the servo now keeps stage 3's
pair balanced and out at its level on every part.

.. begin thd

.. csv-table::
   :header: Code, Nominal gain (dB), Input at 1 % THD (mV rms), Output (mV rms), Transistors' THD at that input (%)

   0, -6, 24.9, 11.5, 1.011
   1, -4.5, 24.9, 13.7, –
   2, -3, 24.9, 16.6, –
   3, -1.5, 24.9, 19.8, –
   4, 0, 25, 23, –
   5, 1.5, 25, 27.3, –
   6, 3, 25, 33.1, –
   7, 4.5, 25, 39.6, –
   8, 6, 25.1, 46, 0.981
   9, 7.5, 25.1, 54.6, –
   10, 9, 25.1, 66.2, –
   11, 10.5, 25.1, 79.1, –
   12, 12, 24.9, 92.1, –
   13, 13.5, 24.9, 109, –
   14, 15, 24.8, 132, –
   15, 16.5, 24.3, 154, 1.025
   16, 18, 1.75, 13, 1.020
   17, 19.5, 1.75, 15.4, –
   18, 21, 1.75, 18.6, –
   19, 22.5, 1.75, 22.3, –
   20, 24, 1.76, 25.9, –
   21, 25.5, 1.76, 30.8, –
   22, 27, 1.76, 37.3, –
   23, 28.5, 1.76, 44.6, –
   24, 30, 1.76, 51.8, 0.978
   25, 31.5, 1.76, 61.6, –
   26, 33, 1.76, 74.5, –
   27, 34.5, 1.76, 89.1, –
   28, 36, 1.75, 104, –
   29, 37.5, 1.75, 123, –
   30, 39, 1.72, 147, –
   31, 40.5, 1.65, 168, 1.022

.. end thd

.. image:: plots/thd_levels.png
   :width: 600

Output level and supply rejection
---------------------------------

The servo holds out at rep, a replica of io R_G built from six master units of the DAC in six
segments of R_G's size, at every code: about 0.53 V at tt, 0.48 V at ss 0 C and 0.59 V at ff 70 C.
It moves by under 2 mV from code 0 to code 31 on a nominal part and by under 10 mV on any part
(row out_step_mismatch), so a gain change does not step the output's DC. The servo's own offset
(3 mV to 8 mV) moves the level of a given part, the same at every code. vdd reaches out at about
-47 dB, the limit being -46 dB (row vdd_to_out). A high-pass that follows this block sees these
levels and this ripple.

.. begin output

out's quiescent level (V) at every code, from ``make supply``:

.. csv-table::
   :header: Code, tt_1v80_27c, ss_1v62_0c, ff_1v98_70c

   0, 0.5268, 0.4828, 0.5858
   1, 0.5268, 0.4828, 0.5858
   2, 0.5268, 0.4828, 0.5858
   3, 0.5268, 0.4828, 0.5858
   4, 0.5269, 0.4828, 0.5857
   5, 0.5269, 0.4828, 0.5857
   6, 0.5269, 0.4828, 0.5857
   7, 0.5269, 0.4828, 0.5857
   8, 0.5269, 0.4828, 0.5856
   9, 0.5269, 0.4828, 0.5856
   10, 0.5269, 0.4828, 0.5856
   11, 0.5269, 0.4828, 0.5856
   12, 0.5270, 0.4828, 0.5852
   13, 0.5270, 0.4828, 0.5852
   14, 0.5270, 0.4828, 0.5852
   15, 0.5270, 0.4828, 0.5852
   16, 0.5268, 0.4828, 0.5858
   17, 0.5268, 0.4828, 0.5858
   18, 0.5268, 0.4828, 0.5858
   19, 0.5268, 0.4828, 0.5858
   20, 0.5269, 0.4828, 0.5857
   21, 0.5269, 0.4828, 0.5857
   22, 0.5269, 0.4828, 0.5857
   23, 0.5269, 0.4828, 0.5857
   24, 0.5269, 0.4828, 0.5856
   25, 0.5269, 0.4828, 0.5856
   26, 0.5269, 0.4828, 0.5856
   27, 0.5269, 0.4828, 0.5856
   28, 0.5270, 0.4828, 0.5852
   29, 0.5270, 0.4828, 0.5852
   30, 0.5270, 0.4828, 0.5852
   31, 0.5270, 0.4828, 0.5852

Supply rejection (dB), from ``make supply``:

.. csv-table::
   :header: Corner, Code, Frequency, vdd to out, Input-referred rejection

   tt_1v80_27c, 0, 100 Hz, -48.5, 42.5
   tt_1v80_27c, 0, 1 kHz, -47.4, 41.4
   tt_1v80_27c, 31, 100 Hz, -58.0, 98.7
   tt_1v80_27c, 31, 1 kHz, -52.9, 93.7
   ss_1v62_0c, 0, 100 Hz, -49.1, 42.9
   ss_1v62_0c, 0, 1 kHz, -47.0, 40.8
   ss_1v62_0c, 31, 100 Hz, -59.9, 100.5
   ss_1v62_0c, 31, 1 kHz, -50.7, 91.3
   ff_1v98_70c, 0, 100 Hz, -47.6, 41.9
   ff_1v98_70c, 0, 1 kHz, -46.9, 41.2
   ff_1v98_70c, 31, 100 Hz, -55.5, 96.2
   ff_1v98_70c, 31, 1 kHz, -53.3, 94.2

.. end output

Noise
-----

The input-referred noise at code 31 is 4.10 uV to 4.12 uV rms from 100 Hz to 10 kHz over the three
corners, with the electret's 2.2 kOhm included as a noiseless impedance. The density is about
113 nV/rtHz at 100 Hz, 50 nV/rtHz at 1 kHz and 35 nV/rtHz at 10 kHz, so flicker noise dominates
below a few kHz. The largest contributions at tt are stage 2's nfet current sinks (12 % each) and
its input pair (6 % each), then the servo's injection sink on o2n (4.9 %); the noise bench
prints its five largest devices.

.. image:: plots/noise.png
   :width: 600

Wake and power-down
-------------------

With pd high, every current source is off and the supply current is under 1 nA at ff 70 C. Awake
at code 31 the chain draws 73.1 uA at tt, 60.0 uA at ss 1.62 V 0 C and 92.4 uA at ff 1.98 V 70 C;
every current scales as n U_T ln K / R_ref, so it follows temperature and the resistor's corner. After
en rises the sequencer drops pd on the second clock tick, keeps fast high until tick 28 (280 us),
during which the inputs are muted and the servo's loop is about 300 times faster at code 31 (less at
lower codes, see *Known limits*), and raises ready
at tick 36. A low en, however short, sets pd and fast at once and starts a whole new wake. With a
2 kHz tone of 0.5 mV rms at the source and the gain at code 31, by 400 us after enable the output DC
is within 2 mV and the tone within 0.5 dB of their settled values, on nominal parts at every corner
and at 70 C on typical and slow parts. With a larger tone its onset moves out's DC further. On
nominal parts the 2 mV still holds at 1.5 mV rms (1.46 mV at ff 1.98 V 70 C, 1.38 mV at tt 1.62 V
70 C), but the parts that miss over mismatch miss by more: at ff 1.98 V 70 C the worst of five
samples reads 2.23 mV at 0.5 mV rms, 3.00 mV at 1 mV rms and 3.49 mV at 1.5 mV rms (``signoff sim``
of the wake bench with the tone's level changed, revision ec26070). Some parts miss the 2 mV over
mismatch, at tt 1.80 V 27 C as well as at ss, at ff and at tt 1.62 V 70 C (see *Known limits*).

.. csv-table::
   :header: Event, Clock tick after en rises, Time

   pd falls, 2, "10 us to 20 us"
   fast falls, 28, "270 us to 280 us"
   ready rises, 36, "350 us to 360 us"

.. image:: plots/wake.png
   :width: 600

Electrical characteristics
--------------------------

Every row is judged by ``signoff run signoff/palmic_preamp.toml``. The figures in the text and the
plots above come from the same run as this table, except THD against level, which is the model's
(``make model-thd``, named in its record). Min and max are taken over the
three corners (tt 1.80 V 27 C; ss 1.62 V 0 C with resistors and capacitors high; ff 1.98 V 70 C
with them low), over the fixed-seed mismatch samples, or over the conditions that a row names
(the rows ending in _hot), and typ is the tt corner. Rows on
transistors simulate the drawn input stage from its extracted layout and the other blocks as
schematics with estimated wire loads.

.. begin run

The figures in the tables below come from the signoff run of revision 39bc0f0 in .ci/run from a fresh clone on 2026-12-25.

.. end run

.. begin electrical

.. csv-table::
   :header: Row, Limit, Unit, Min, Typ, Max, Where judged, Source, Status
   :widths: 14, 10, 6, 8, 8, 8, 14, 16, 8

   "gain_error", "max 1", "dB", "0.2386", "0.3528", "0.5169", "three corners", "transistors, input stage extracted", "met"
   "gain_error_mismatch", "max 1", "dB", "0.2116", "–", "0.5754", "10 samples at tt 1.80 V 27 C", "transistors, input stage extracted", "met"
   "step_min", "min 1", "dB", "1.27", "1.341", "1.426", "three corners", "transistors, input stage extracted", "met"
   "step_max", "max 2", "dB", "1.595", "1.642", "1.667", "three corners", "transistors, input stage extracted", "met"
   "step_min_mismatch", "min 1", "dB", "1.212", "–", "1.339", "10 samples at tt 1.80 V 27 C", "transistors, input stage extracted", "met"
   "step_max_mismatch", "max 2", "dB", "1.638", "–", "1.686", "10 samples at tt 1.80 V 27 C", "transistors, input stage extracted", "met"
   "band_low", "max 100", "Hz", "32.04", "36.55", "45.51", "three corners", "transistors, input stage extracted", "met"
   "band_high", "min 10000", "Hz", "1.846e+05", "2.153e+05", "2.534e+05", "three corners", "transistors, input stage extracted", "met"
   "gain_error_stretch", "max 0.5", "dB", "0.2386", "0.3528", "0.5169", "three corners", "transistors, input stage extracted", "stretch, missed"
   "noise", "max 7", "uV", "4.101", "4.101", "4.119", "three corners", "transistors, input stage extracted", "met"
   "crosstalk", "max -60", "dB", "-106.4", "-106.1", "-105.9", "three corners", "transistors, input stage extracted", "met"
   "wake_dc", "max 2", "mV", "0.04395", "0.5673", "1.304", "three corners; 2 kHz tone of 0.5 mV rms at the source, code 31", "transistors, input stage extracted, RTL sequencer", "met"
   "wake_amplitude", "max 0.5", "dB", "0.03253", "0.0353", "0.03566", "three corners; 2 kHz tone of 0.5 mV rms at the source, code 31", "transistors, input stage extracted, RTL sequencer", "met"
   "wake_dc_mismatch", "max 2", "mV", "0.06077", "–", "1.609", "5 samples at tt 1.80 V 27 C; 2 kHz tone of 0.5 mV rms at the source, code 31", "transistors, input stage extracted, RTL sequencer", "met"
   "wake_amplitude_mismatch", "max 0.5", "dB", "0.03002", "–", "0.04301", "5 samples at tt 1.80 V 27 C; 2 kHz tone of 0.5 mV rms at the source, code 31", "transistors, input stage extracted, RTL sequencer", "met"
   "function_typical", "max 1", "dB", "0.2776", "0.3147", "0.3147", "tt 1.80 V 27 C", "transistors, input stage extracted, RTL sequencer", "met"
   "function", "max 1", "dB", "0.09823", "0.3147", "0.4663", "three corners", "transistors, input stage extracted, RTL sequencer", "met"
   "standby", "max 0.5", "uA", "1.097e-05", "5.587e-05", "0.0008525", "three corners", "transistors, input stage extracted", "met"
   "supply", "max 100", "uA", "73.06", "73.06", "73.06", "tt 1.80 V 27 C", "transistors, input stage extracted", "met"
   "thd", "max 1", "%", "0.1279", "0.1607", "0.1867", "three corners", "transistors, input stage extracted", "met"
   "thd_mismatch", "max 1", "%", "0.1375", "–", "0.6839", "10 samples at tt 1.80 V 27 C", "transistors, input stage extracted", "met"
   "servo_margin", "min 60", "deg", "70", "73.7", "76.05", "three corners", "transistors, input stage extracted", "met"
   "reference_startup", "max 50", "us", "9.646", "10.2", "20.7", "three corners", "transistors, input stage extracted", "met"
   "model_gain", "max 0.3", "dB", "0.02382", "0.02488", "0.02985", "three corners", "model fitted per corner, against transistors", "met"
   "model_thd_35mv", "max 3", "%", "1.459", "1.703", "1.914", "three corners", "model fitted per corner, against transistors", "stretch, met"
   "sequencer_bench", "max 0", "", "0", "0", "0", "one run, no analog corner", "RTL in Icarus, with the model", "met"
   "sequencer_reset", "max 0", "", "0", "0", "0", "one run, no analog corner", "RTL in Icarus, with the model", "met"
   "flow_violations", "max 0", "", "0", "0", "0", "one run, no analog corner", "routed sequencer, stock flow", "met"
   "flow_slack_slow", "min 0", "ns", "0.7513", "0.7513", "0.7513", "one run, no analog corner", "routed sequencer, stock flow", "met"
   "flow_slack_fast", "min 0", "ns", "0.2361", "0.2361", "0.2361", "one run, no analog corner", "routed sequencer, stock flow", "met"
   "gain_error_mismatch_ff", "max 1", "dB", "0.1276", "–", "0.7206", "10 samples at ff 1.98 V 70 C", "transistors, input stage extracted", "met"
   "step_min_mismatch_ff", "min 1", "dB", "1.374", "–", "1.429", "10 samples at ff 1.98 V 70 C", "transistors, input stage extracted", "met"
   "step_max_mismatch_ff", "max 2", "dB", "1.59", "–", "1.633", "10 samples at ff 1.98 V 70 C", "transistors, input stage extracted", "met"
   "gain_error_mismatch_ss", "max 1", "dB", "0.2093", "–", "0.8478", "10 samples at ss 1.62 V 0 C", "transistors, input stage extracted", "met"
   "step_min_mismatch_ss", "min 1", "dB", "1.123", "–", "1.273", "10 samples at ss 1.62 V 0 C", "transistors, input stage extracted", "met"
   "step_max_mismatch_ss", "max 2", "dB", "1.66", "–", "1.709", "10 samples at ss 1.62 V 0 C", "transistors, input stage extracted", "met"
   "thd_code31_mismatch", "max 1", "%", "0.7224", "–", "0.86", "10 samples at ss 1.62 V 0 C", "transistors, input stage extracted", "met"
   "out_step_mismatch", "max 10", "mV", "0.02232", "–", "0.9823", "10 samples at ss 1.62 V 0 C", "transistors, input stage extracted", "met"
   "vdd_to_out", "max -46", "dB", "-47.38", "-47.38", "-46.85", "three corners", "transistors, input stage extracted", "met"
   "wake_dc_hot", "max 2", "mV", "0.5017", "–", "1.311", "tt and ss at 70 C, 1.62 V and 1.98 V; 2 kHz tone of 0.5 mV rms at the source, code 31", "transistors, input stage extracted, RTL sequencer", "met"
   "wake_amplitude_hot", "max 0.5", "dB", "0.02772", "–", "0.0327", "tt and ss at 70 C, 1.62 V and 1.98 V; 2 kHz tone of 0.5 mV rms at the source, code 31", "transistors, input stage extracted, RTL sequencer", "met"
   "standby_logic", "max 0.5", "uA", "1.097e-05", "5.151e-05", "0.001319", "three corners", "transistors, input stage extracted", "met"
   "supply_corners", "max 100", "uA", "60.04", "73.06", "92.38", "three corners", "transistors, input stage extracted", "met"
   "noise_5uv", "max 5", "uV", "4.101", "4.101", "4.119", "three corners", "transistors, input stage extracted", "met"
   "thd_code31", "max 1", "%", "0.586", "0.7039", "0.8068", "three corners", "transistors, input stage extracted", "met"
   "thd_code15", "max 1", "%", "0.3096", "0.3587", "0.4041", "three corners", "transistors, input stage extracted", "met"
   "thd_35mv_transistors", "max 3", "%", "1.387", "1.674", "1.914", "three corners", "transistors, input stage extracted", "stretch, met"
   "model_defaults_gain", "max 0.3", "dB", "0.02304", "0.02304", "0.02304", "tt 1.80 V 27 C", "model with its defaults, against transistors", "met"

.. end electrical

Layout
------

The input stage, with both input pairs drawn common-centroid, covers 45,700 um2 and is DRC and LVS
clean (``signoff run signoff/input_stage.toml``). The other blocks are not drawn yet.

.. image:: plots/input_stage.png
   :width: 600

Crosstalk
---------

The crosstalk rows give the deselected input's signal at out against the selected path at 1 kHz and
code 31, with a package between the board and the die: 30 fF between the two input pins, 0.5 pF on
each input pad and a vss bond wire of 0.15 Ohm and 3 nH, all assumed since the IP has no pad frame
of its own. The worst direction (electret into the piezo path) is -105.9 dB to -106.4 dB over the
corners, set by the pin-to-pin capacitance and the bond's shared return. The bare die alone reads
-217 dB or lower, the simulator's floor, because the deselected input's gate is shorted to vss behind
an open switch.

Known limits
------------

No binding limit of the specification is missed on nominal parts at any corner or on the mismatch
samples that the rows judge. Over mismatch the wake's output DC misses 2 mV on some parts at every
corner tried, tt 1.80 V 27 C included, where the five samples that wake_dc_mismatch judges pass
(below). Of the stretch rows, THD at 35 mV rms at code 0 on the model is met at every corner, and
the gain within 0.5 dB is missed at ff 1.98 V 70 C (0.517 dB), where the whole chain reads about 0.2
dB high. The other limits of this revision, each from the design review (*Design review*, R27 to
R36):

- Fast-settle runs in proportion to stage 3's gain. At code 31 the servo crosses unity at 2.5 kHz to
  5.3 kHz, at code 3 at 0.31 kHz to 0.68 kHz, and lower again at codes 0 and 16. A wake at the lowest
  codes leaves out a few mV from its level, which then settles in normal mode (about 13 ms at tt).
  The wake rows judge code 31.
- On some parts the servo's null moves by up to 1.9 mV at out when fast falls at the top codes (six
  samples at ss 1.98 V 70 C, servo bench, revision d5261aa). The wake rows judge five samples at tt
  1.80 V 27 C only. The parts that miss 2 mV over mismatch stand in the open items below; on the
  samples of the runs named there the tone's amplitude holds within 0.05 dB.
- The servo senses out's whole swing, so a large tone at code 31 moves out's mean by up to about
  13 mV over 100 ms on some parts, and THD at code 31 rises by up to 0.08 points as it does.
- vdd reaches out at -46.9 dB at ff on a nominal part and at -46.0 dB on one of six samples at ss,
  against -46 dB.
- At code 0 the servo holds out's level by unbalancing stage 3 a little, so THD at 10 mV rms spreads
  over mismatch: 0.17 % to 0.77 % over six samples at ss.
- In range 0 the quarter divider adds 16 % of the input noise power (54 uV at code 15 at ss). The
  noise rows judge code 31.

Open items of this revision, from the project's list:

.. begin limits

- ``wake_mismatch``: the wake's output DC misses 2 mV on some parts over mismatch: on parts at tt 1.80 V 27 C beyond the five samples that wake_dc_mismatch judges, and, worst of five samples of the wake bench (signoff sim), at ss 1.62 V 0 C (3.27 mV), ff 1.98 V 70 C (2.23 mV) and ss 1.98 V 70 C (2.80 mV) on revision d3e05a4 and at tt 1.62 V 70 C (2.31 mV) on revision ec26070, from the spread of the servo's fast-to-normal null shift; not repaired, and no row judges the parts that miss

.. end limits
