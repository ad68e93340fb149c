Devices
=======

We characterised the devices before sizing, with the deck ``benches/devices/devices.spice`` run at
the three signoff corners by ``make devices`` (``python3 -m palmic.devices``). The pfet_01v8 has its
well tied to its source, as every g_m device of this design does, and its drain held 0.8 V below
the source. The tables below are that run's output, pasted unchanged.

What the tables say
-------------------

The kit's pfet_01v8 reaches the textbook weak-inversion slope (n of 1.27 to 1.31) only below about
1e-4 uA per square, which would need a W/L of 100,000 for a 10 uA device. Between 0.01 and 0.1 uA
per square its g_m/I_D sits on a plateau of 17 to 18 per volt at 27 C, so n U_T is 56 to 59 mV and
n is about 2.2. The EKV inversion coefficient, taken against the deep weak-inversion slope, is
1.1 to 1.4 there, so the plan's inversion coefficients of 0.01 to 0.03 cannot be had at any
practical size. We therefore run every g_m device (the three stages' pairs and the reference core)
in the plateau, where the slope factor is nearly flat with current and the same for all of them,
and it still cancels between the reference and the stages.

On the plateau, V_SG is 0.94 V at tt 27 C, 1.0 V at ss 0 C and 0.85 V at ff 70 C (L = 1 um,
0.03 uA per square), against the plan's 0.80 V, 0.95 V and 0.65 V. The Early voltage at that
density is 7 V at L = 0.5 um, 19 V at 1 um, 36 V at 2 um and 64 V at 4 um.

res_high_po is 325 Ohm per square (not the 2 kOhm of the extra-high poly, which this design does
not use), with about 280 Ohm of heads at W = 1.41 um and 70 Ohm at W = 5.73 um.

A 2,000 um2 pfet_01v8 (W = 800 um, L = 2.5 um) at 10 uA has 40 nV/rtHz of gate noise at 100 Hz,
14 nV/rtHz at 1 kHz and 1.1 uV rms from 100 Hz to 10 kHz, so the flicker noise of the input pair
is about 1.6 uV rms, inside the plan's 1 uV to 3 uV.

Pairs at their largest tails
----------------------------

Each g_m pair at its largest tail, with its density, the plateau figures read from the tables below
at the nearest length, and whether its drain is cascoded. The inversion coefficient is the EKV one
against the deep weak-inversion slope factor, which is why it is near 1 everywhere (see above). The
stage 3 and range 0 rows take their currents from ``make blocks DECK=chain_gain_tb`` at tt at revision
b84599e.

.. csv-table::
   :header: Pair, W / L (um), I_D (uA), I_D/(W/L) (uA), n U_T (mV), IC, V_A (V), Cascoded

   "reference core, unit device", 42 / 6, 0.5, 0.071, 59, 1.3, about 66, no
   "reference core, K device (8 units)", 8 x 42 / 6, 0.5, 0.009, 57, 1.2, about 62, "self-cascode (added later, see below)"
   "stage 1, each device", 820 / 2.5, 10, 0.030, 57, 1.3, about 45, no (R_L1 = 15.8 kOhm)
   "stage 2, range 1 pair", 600 / 3.5, 5, 0.029, 57, 1.2, about 57, yes
   "stage 3, each large pair (t3c, t3d), code 15 or 31", 180 / 1.5, 4.0, 0.033, 57, 1.3, about 27, yes
   "stage 3, each small pair (t3a, t3b), code 7 or 23", 45 / 1.5, 1.0, 0.033, 57, 1.3, about 27, yes
   "stage 2, range 0 pair (on a quarter of o1)", 150 / 3.5, 1.25, 0.029, 57, 1.2, about 57, yes
   "servo OTA", 16 / 1, 0.5, 0.031, 57, 1.2, 19, no

The figures were measured on the devices as first drawn. Since then the reference's K branch has a
self-cascode, and the servo's OTA senses out with W = 16 um, L = 4 um at 42 nA per device, deeper in
weak inversion than the row above; neither has been characterised again here.

Tables
------

Made by ``python3 -m palmic.devices`` from benches/devices/devices.spice.

tt_1v80_27c
^^^^^^^^^^^

Deep weak-inversion slope factor (1 pA to 1 nA): L = 0.5 um: 1.293, L = 1 um: 1.294, L = 2 um: 1.275, L = 4 um: 1.291.

.. csv-table::
   :header: L (um), I_D/(W/L) (uA), V_SG (V), g_m/I_D (1/V), n U_T (mV), n, IC

   0.5, 0.001, 0.719, 22.10, 45.3, 1.75, 0.48
   0.5, 0.003, 0.772, 19.54, 51.2, 1.98, 0.81
   0.5, 0.01, 0.837, 17.77, 56.3, 2.18, 1.1
   0.5, 0.03, 0.900, 17.32, 57.7, 2.23, 1.3
   0.5, 0.1, 0.970, 16.80, 59.5, 2.30, 1.4
   0.5, 0.3, 1.039, 14.68, 68.1, 2.63, 2.1
   1, 0.001, 0.760, 22.36, 44.7, 1.73, 0.45
   1, 0.003, 0.812, 19.77, 50.6, 1.96, 0.77
   1, 0.01, 0.876, 17.94, 55.7, 2.16, 1.1
   1, 0.03, 0.939, 17.44, 57.4, 2.22, 1.2
   1, 0.1, 1.008, 16.88, 59.2, 2.29, 1.4
   1, 0.3, 1.077, 14.76, 67.7, 2.62, 2.1
   2, 0.001, 0.777, 21.58, 46.3, 1.79, 0.57
   2, 0.003, 0.831, 19.12, 52.3, 2.02, 0.93
   2, 0.01, 0.897, 17.73, 56.4, 2.18, 1.2
   2, 0.03, 0.960, 17.54, 57.0, 2.20, 1.3
   2, 0.1, 1.029, 17.08, 58.6, 2.26, 1.4
   2, 0.3, 1.097, 14.86, 67.3, 2.60, 2.1
   4, 0.001, 0.782, 21.04, 47.5, 1.84, 0.6
   4, 0.003, 0.837, 18.70, 53.5, 2.07, 0.96
   4, 0.01, 0.904, 17.49, 57.2, 2.21, 1.2
   4, 0.03, 0.967, 17.42, 57.4, 2.22, 1.2
   4, 0.1, 1.037, 17.02, 58.8, 2.27, 1.3
   4, 0.3, 1.105, 14.83, 67.4, 2.61, 2.1

.. csv-table:: Early voltage, V_SD from 0.3 V to 0.8 V
   :header: L (um), I_D/(W/L) (uA), V_A (V)

   0.5, 0.01, 7.0
   0.5, 0.03, 7.2
   0.5, 0.1, 7.3
   1, 0.01, 18.1
   1, 0.03, 18.6
   1, 0.1, 19.2
   2, 0.01, 34.4
   2, 0.03, 35.8
   2, 0.1, 37.9
   4, 0.01, 62.2
   4, 0.03, 64.0
   4, 0.1, 66.2

res_high_po: 324.7 Ohm/sq at W = 1.41 um with 278 Ohm of heads, 324.6 Ohm/sq at W = 5.73 um with 73 Ohm.

pfet_01v8 W = 800 um, L = 2.5 um at 10 uA, gate-referred noise: 40.5 nV/rtHz at 100 Hz, 14.4 at 1 kHz, 8.1 at 10 kHz; 1.11 uV rms from 100 Hz to 10 kHz.

ss_1v62_0c
^^^^^^^^^^

Deep weak-inversion slope factor (1 pA to 1 nA): L = 0.5 um: 1.299, L = 1 um: 1.302, L = 2 um: 1.287, L = 4 um: 1.309.

.. csv-table::
   :header: L (um), I_D/(W/L) (uA), V_SG (V), g_m/I_D (1/V), n U_T (mV), n, IC

   0.5, 0.001, 0.798, 21.97, 45.5, 1.93, 0.73
   0.5, 0.003, 0.851, 19.65, 50.9, 2.16, 1.1
   0.5, 0.01, 0.914, 18.61, 53.7, 2.28, 1.3
   0.5, 0.03, 0.973, 18.66, 53.6, 2.28, 1.3
   0.5, 0.1, 1.038, 18.18, 55.0, 2.34, 1.4
   0.5, 0.3, 1.103, 15.69, 63.7, 2.71, 2.3
   1, 0.001, 0.830, 22.30, 44.8, 1.90, 0.68
   1, 0.003, 0.883, 19.88, 50.3, 2.14, 1.1
   1, 0.01, 0.946, 18.72, 53.4, 2.27, 1.3
   1, 0.03, 1.004, 18.71, 53.4, 2.27, 1.3
   1, 0.1, 1.069, 18.26, 54.8, 2.33, 1.4
   1, 0.3, 1.133, 15.83, 63.2, 2.68, 2.2
   2, 0.001, 0.848, 21.39, 46.8, 1.99, 0.84
   2, 0.003, 0.902, 19.41, 51.5, 2.19, 1.2
   2, 0.01, 0.966, 18.76, 53.3, 2.26, 1.3
   2, 0.03, 1.024, 18.99, 52.7, 2.24, 1.3
   2, 0.1, 1.088, 18.53, 54.0, 2.29, 1.4
   2, 0.3, 1.151, 15.95, 62.7, 2.66, 2.2
   4, 0.001, 0.853, 20.84, 48.0, 2.04, 0.87
   4, 0.003, 0.909, 19.07, 52.4, 2.23, 1.2
   4, 0.01, 0.973, 18.59, 53.8, 2.29, 1.3
   4, 0.03, 1.032, 18.90, 52.9, 2.25, 1.2
   4, 0.1, 1.095, 18.49, 54.1, 2.30, 1.3
   4, 0.3, 1.159, 15.94, 62.8, 2.67, 2.1

.. csv-table:: Early voltage, V_SD from 0.3 V to 0.8 V
   :header: L (um), I_D/(W/L) (uA), V_A (V)

   0.5, 0.01, 7.4
   0.5, 0.03, 7.4
   0.5, 0.1, 7.5
   1, 0.01, 17.9
   1, 0.03, 18.4
   1, 0.1, 19.2
   2, 0.01, 33.7
   2, 0.03, 35.3
   2, 0.1, 37.8
   4, 0.01, 61.1
   4, 0.03, 63.4
   4, 0.1, 66.3

res_high_po: 318.1 Ohm/sq at W = 1.41 um with 275 Ohm of heads, 319.8 Ohm/sq at W = 5.73 um with 72 Ohm.

pfet_01v8 W = 800 um, L = 2.5 um at 10 uA, gate-referred noise: 38.7 nV/rtHz at 100 Hz, 13.7 at 1 kHz, 7.5 at 10 kHz; 1.04 uV rms from 100 Hz to 10 kHz.

ff_1v98_70c
^^^^^^^^^^^

Deep weak-inversion slope factor (1 pA to 1 nA): L = 0.5 um: 1.288, L = 1 um: 1.287, L = 2 um: 1.263, L = 4 um: 1.276.

.. csv-table::
   :header: L (um), I_D/(W/L) (uA), V_SG (V), g_m/I_D (1/V), n U_T (mV), n, IC

   0.5, 0.001, 0.607, 21.56, 46.4, 1.57, 0.26
   0.5, 0.003, 0.661, 19.39, 51.6, 1.74, 0.48
   0.5, 0.01, 0.727, 17.21, 58.1, 1.97, 0.8
   0.5, 0.03, 0.793, 16.05, 62.3, 2.11, 1
   0.5, 0.1, 0.870, 15.20, 65.8, 2.23, 1.3
   0.5, 0.3, 0.947, 13.39, 74.7, 2.53, 1.9
   1, 0.001, 0.658, 21.70, 46.1, 1.56, 0.26
   1, 0.003, 0.712, 19.55, 51.2, 1.73, 0.46
   1, 0.01, 0.777, 17.37, 57.6, 1.95, 0.78
   1, 0.03, 0.843, 16.20, 61.7, 2.09, 1
   1, 0.1, 0.919, 15.29, 65.4, 2.21, 1.2
   1, 0.3, 0.995, 13.40, 74.6, 2.52, 1.9
   2, 0.001, 0.676, 21.35, 46.8, 1.58, 0.32
   2, 0.003, 0.731, 19.02, 52.6, 1.78, 0.57
   2, 0.01, 0.798, 16.95, 59.0, 1.99, 0.91
   2, 0.03, 0.865, 16.06, 62.3, 2.11, 1.1
   2, 0.1, 0.942, 15.35, 65.2, 2.20, 1.3
   2, 0.3, 1.017, 13.46, 74.3, 2.51, 2
   4, 0.001, 0.680, 20.95, 47.7, 1.61, 0.34
   4, 0.003, 0.736, 18.60, 53.8, 1.82, 0.61
   4, 0.01, 0.804, 16.63, 60.1, 2.03, 0.95
   4, 0.03, 0.872, 15.87, 63.0, 2.13, 1.1
   4, 0.1, 0.949, 15.25, 65.6, 2.22, 1.3
   4, 0.3, 1.025, 13.42, 74.5, 2.52, 1.9

.. csv-table:: Early voltage, V_SD from 0.3 V to 0.8 V
   :header: L (um), I_D/(W/L) (uA), V_A (V)

   0.5, 0.01, 6.7
   0.5, 0.03, 6.9
   0.5, 0.1, 7.2
   1, 0.01, 18.3
   1, 0.03, 18.7
   1, 0.1, 19.2
   2, 0.01, 35.3
   2, 0.03, 36.3
   2, 0.1, 37.8
   4, 0.01, 63.0
   4, 0.03, 64.2
   4, 0.1, 65.3

res_high_po: 335.2 Ohm/sq at W = 1.41 um with 281 Ohm of heads, 333.0 Ohm/sq at W = 5.73 um with 73 Ohm.

pfet_01v8 W = 800 um, L = 2.5 um at 10 uA, gate-referred noise: 42.3 nV/rtHz at 100 Hz, 15.4 at 1 kHz, 9.0 at 10 kHz; 1.19 uV rms from 100 Hz to 10 kHz.

