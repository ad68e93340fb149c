Crossings
=========

Each block's shortest bench at the corners where the specification's ranges cross, beyond the three
corners that sign-off runs. The figures are from the schematic netlists and were written by
``make crossings`` (``python3 -m palmic.crossings``) on 2026-12-23. A dash is a row that
gave no figure at that corner (its bench failed there); the log is build/crossings/crossings.log.

.. csv-table::
   :header: Row, Limit, "ss, 1.62 V, 0 C, res and cap low", "ff, 1.98 V, 70 C, res and cap high", "ff, 1.62 V, 70 C", "ss, 1.98 V, 0 C"

   gain_error, max 1 dB, 0.5934 met, 0.5798 met, 0.5106 met, 0.6807 met
   step_min, min 1 dB, 1.236 met, 1.241 met, 1.241 met, 1.166 met
   step_max, max 2 dB, 1.702 met, 1.847 met, 1.873 met, 1.702 met
   band_low, max 100 Hz, 46.14 met, 32.09 met, 44.63 met, 33.53 met
   band_high, min 10000 Hz, 2.643e+05 met, 1.871e+05 met, 2.65e+05 met, 1.895e+05 met
   gain_error_stretch, max 0.5 dB, 0.5934 missed, 0.5798 missed, 0.5106 missed, 0.6807 missed
   crosstalk, max -60 dB, -100.7 met, -65.36 met, -68.44 met, -98.16 met
   standby, max 0.5 uA, 1.746e-05 met, 0.05435 met, 0.026 met, 0.00017 met
   supply, max 100 uA, 87.79 met, 76.21 met, 100.8 missed, 67.51 met
   thd, max 1 %, 0.3543 met, 0.2626 met, 0.2445 met, 0.3808 met
   servo_margin, min 60 deg, 67.01 met, 64.11 met, 63.19 met, 68 met
   reference_startup, max 50 us, 15.61 met, 10.44 met, 5.659 met, 11.03 met

Missed or not measured: gain_error_stretch at ss_1v62_0c_rclow; gain_error_stretch at ff_1v98_70c_rchigh; gain_error_stretch at ff_1v62_70c; gain_error_stretch at ss_1v98_0c; supply at ff_1v62_70c.
