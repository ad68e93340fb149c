Gain over mismatch
==================

The gain bench (electret input, 1 kHz) over 30 fixed-seed mismatch samples at tt and at ff 1.98 V
70 C, on the schematics with the input stage extracted, written by ``make gain-mismatch``
(``python3 -m palmic.mismatch``) on 2026-12-23 at revision 3b52c25. The error is the
gain against nominal, in dB.

.. csv-table::
   :header: Corner, Worst error, Smallest step, Largest step

   tt_1v80_27c, 0.687, 1.057, 1.660
   ff_1v98_70c, 0.776, 1.351, 1.763

.. csv-table:: Error per code, mean and sigma over the samples
   :header: Code, tt_1v80_27c mean, tt_1v80_27c sigma, ff_1v98_70c mean, ff_1v98_70c sigma

   0, -0.089, 0.150, 0.195, 0.126
   1, -0.126, 0.150, 0.118, 0.126
   2, 0.001, 0.151, 0.202, 0.126
   3, 0.019, 0.153, 0.182, 0.128
   4, -0.143, 0.148, 0.159, 0.123
   5, -0.184, 0.148, 0.077, 0.124
   6, -0.062, 0.150, 0.155, 0.125
   7, -0.047, 0.152, 0.129, 0.127
   8, -0.162, 0.153, 0.141, 0.128
   9, -0.201, 0.153, 0.057, 0.129
   10, -0.076, 0.155, 0.134, 0.131
   11, -0.057, 0.156, 0.106, 0.132
   12, -0.036, 0.144, 0.235, 0.123
   13, -0.065, 0.144, 0.158, 0.123
   14, 0.071, 0.145, 0.242, 0.124
   15, 0.099, 0.146, 0.222, 0.125
   16, -0.049, 0.238, 0.312, 0.201
   17, -0.086, 0.239, 0.235, 0.201
   18, 0.040, 0.241, 0.318, 0.203
   19, 0.058, 0.244, 0.298, 0.205
   20, -0.103, 0.241, 0.276, 0.202
   21, -0.145, 0.243, 0.193, 0.203
   22, -0.023, 0.246, 0.271, 0.206
   23, -0.009, 0.248, 0.245, 0.208
   24, -0.123, 0.247, 0.258, 0.208
   25, -0.162, 0.248, 0.173, 0.209
   26, -0.037, 0.250, 0.250, 0.211
   27, -0.019, 0.251, 0.222, 0.213
   28, 0.005, 0.232, 0.352, 0.198
   29, -0.024, 0.232, 0.275, 0.198
   30, 0.113, 0.233, 0.359, 0.200
   31, 0.140, 0.234, 0.339, 0.200
