Crossings
=========

Each block's shortest bench at the corners where the specification's ranges cross, beyond the three
corners that sign-off runs. The figures are from the schematic netlists, the input stage's extracted one, and were written by
``make crossings`` (``python3 -m palmic.crossings``) on 2026-12-23 at revision 66a9339.
A dash is a row that
gave no figure at that corner (its bench failed there); the log is build/crossings/crossings.log.

.. csv-table::
   :header: Row, Limit, "ss, 1.62 V, 0 C, res and cap low", "ff, 1.98 V, 70 C, res and cap high", "ff, 1.62 V, 70 C", "ss, 1.98 V, 0 C"

   gain_error, max 1 dB, 0.5415 met, 0.481 met, 0.1544 met, 0.4168 met
   step_min, min 1 dB, 1.037 met, 1.402 met, 1.41 met, 1.268 met
   step_max, max 2 dB, 1.657 met, 1.647 met, 1.661 met, 1.665 met
   band_low, max 100 Hz, 46.22 met, 32.17 met, 44.76 met, 33.58 met
   band_high, min 10000 Hz, 2.665e+05 met, 1.759e+05 met, 2.45e+05 met, 1.916e+05 met
   gain_error_stretch, max 0.5 dB, 0.5415 missed, 0.481 met, 0.1544 met, 0.4168 met
   crosstalk, max -60 dB, -106.8 met, -105.7 met, -106.4 met, -105.9 met
   standby, max 0.5 uA, 1.458e-05 met, 0.0008649 met, 0.0005872 met, 0.0001528 met
   supply, max 100 uA, 79.8 met, 68.98 met, 91.38 met, 61.1 met
   thd, max 1 %, 0.1313 met, 0.09892 met, 0.09212 met, 0.1416 met
   servo_margin, min 60 deg, 70.34 met, 68.9 met, 67.21 met, 72.07 met
   reference_startup, max 50 us, 15.39 met, 10.33 met, 7.409 met, 10.98 met
   standby_logic, max 0.5 uA, 1.458e-05 met, 0.001332 met, 0.0005872 met, 0.0001348 met
   supply_corners, max 100 uA, 79.8 met, 68.98 met, 91.38 met, 61.1 met
   thd_code31, max 1 %, 0.6899 met, 0.4994 met, 0.458 met, 0.7538 met
   thd_code15, max 1 %, 0.3244 met, 0.2241 met, 0.2101 met, 0.3392 met
   thd_35mv_transistors, max 3 %, 1.573 met, 1.173 met, 1.118 met, 1.647 met

Missed or not measured: gain_error_stretch at ss_1v62_0c_rclow.

Rows that the specification sets at fewer corners are shown for information only: supply (the specification gives the supply current at the typical corner only).

Stretch rows gate nothing: gain_error_stretch, thd_35mv_transistors.

The gain over 30 fixed-seed mismatch samples at tt and at ff 1.98 V 70 C, with the mean and sigma of
every code's error, is in *Gain over mismatch* (``make gain-mismatch``).
