Duty-cycled wakes
=================

This record is written by ``make duty-cycle`` (``python3 -m palmic.dutycycle``), here at revision
39bc0f0. Edit the generator, not this file.

The Verilog-A model of the preamplifier was woken 20 times in one transient, with the wake
sequencer in Icarus driving pd and fast through d_cosim and a 100 kHz clock. The electret input
carries a 2 kHz tone of 0.5 mV rms at code 31, and the supply is 1.8 V. Every wake holds en for
1.5 ms, and the standby time after it sets the duty between 10 % and 50 %. The
sequencer's edges are checked against its specified sequence over the whole record, as in the
sequencer bench.

Each wake is judged from 400 us to 1400 us after en rises, against the settled output DC
(527.600 mV) and tone amplitude (75.977 mV) of the model with pd and fast low.
The DC must stay within 2 mV of its settled value and the amplitude within 0.5 dB.
In the table, the standby is the time en was low before the wake, and the period runs from the
wake's enable to the next one.

Results
-------

====  =============  ============  ===========  ====  =============  ====================  =========  ======
Wake  en rises (ms)  Standby (ms)  Period (ms)  Duty  DC error (mV)  Amplitude error (dB)  Gain (dB)  Result
====  =============  ============  ===========  ====  =============  ====================  =========  ======
1     0.105          power-on      3.00         50%   0.452          0.019                 40.79      met
2     3.105          1.50          15.00        10%   0.453          0.019                 40.79      met
3     18.105         13.50         5.00         30%   0.461          0.019                 40.79      met
4     23.105         3.50          7.50         20%   0.463          0.019                 40.79      met
5     30.605         6.00          3.75         40%   0.466          0.019                 40.79      met
6     34.355         2.25          15.00        10%   0.528          0.020                 40.79      met
7     49.355         13.50         5.00         30%   0.533          0.020                 40.79      met
8     54.355         3.50          7.50         20%   0.535          0.020                 40.79      met
9     61.855         6.00          3.75         40%   0.538          0.020                 40.79      met
10    65.605         2.25          3.00         50%   0.477          0.019                 40.79      met
11    68.605         1.50          5.00         30%   0.478          0.019                 40.79      met
12    73.605         3.50          7.50         20%   0.480          0.019                 40.79      met
13    81.105         6.00          3.75         40%   0.481          0.019                 40.79      met
14    84.855         2.25          3.00         50%   0.544          0.020                 40.79      met
15    87.855         1.50          15.00        10%   0.544          0.020                 40.79      met
16    102.855        13.50         7.50         20%   0.548          0.020                 40.79      met
17    110.355        6.00          3.75         40%   0.549          0.020                 40.79      met
18    114.105        2.25          3.00         50%   0.489          0.019                 40.79      met
19    117.105        1.50          15.00        10%   0.490          0.019                 40.79      met
20    132.105        13.50         last               0.492          0.019                 40.79      met
====  =============  ============  ===========  ====  =============  ====================  =========  ======

Failures
--------

Every wake met both limits, and the sequencer's edges followed its specified sequence.
