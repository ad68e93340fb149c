Crossings
=========

Each block's shortest bench at the corners where the specification's ranges cross, beyond the three
corners that sign-off runs. The figures are from the schematic netlists, the input stage's extracted one, and were written by
``make crossings`` (``python3 -m palmic.crossings``) on 2026-12-23 at revision cc3b5d8.
A dash is a row that
gave no figure at that corner (its bench failed there); the log is build/crossings/crossings.log.

.. csv-table::
   :header: Row, Limit, "ss, 1.62 V, 0 C, res and cap low", "ff, 1.98 V, 70 C, res and cap high", "ff, 1.62 V, 70 C", "ss, 1.98 V, 0 C"

   gain_error, max 1 dB, 0.5931 met, 0.609 met, 0.4898 met, 0.6811 met
   step_min, min 1 dB, 1.236 met, 1.24 met, 1.241 met, 1.167 met
   step_max, max 2 dB, 1.702 met, 1.847 met, 1.873 met, 1.702 met
   band_low, max 100 Hz, 46.13 met, 32.09 met, 44.63 met, 33.53 met
   band_high, min 10000 Hz, 2.644e+05 met, 1.871e+05 met, 2.649e+05 met, 1.896e+05 met
   gain_error_stretch, max 0.5 dB, 0.5931 missed, 0.609 missed, 0.4898 met, 0.6811 missed
   crosstalk, max -60 dB, -242.4 met, -214.7 met, -215.5 met, -241.5 met
   standby, max 0.5 uA, 1.433e-05 met, 0.0006234 met, 0.0004604 met, 0.0001452 met
   supply, max 100 uA, 87.79 met, 76.21 met, 100.8 missed, 67.51 met
   thd, max 1 %, 0.3543 met, 0.2632 met, 0.2449 met, 0.3808 met
   servo_margin, min 60 deg, 70.41 met, 68.97 met, 67.28 met, 72.14 met
   reference_startup, max 50 us, 15.59 met, 10.44 met, 5.66 met, 11.03 met

Missed or not measured: gain_error_stretch at ss_1v62_0c_rclow; gain_error_stretch at ff_1v98_70c_rchigh; gain_error_stretch at ss_1v98_0c; supply at ff_1v62_70c.

Rows that the specification sets at fewer corners are shown for information only: supply (the specification gives the supply current at the typical corner only).

Stretch rows gate nothing: gain_error_stretch.
