.. Typed out by bronc/datasheet.py from spec/values.csv of CI run on a clean clone, commit 4909155; do not edit.

==========================  ===========  ===================  ===================  ===================  ===================  ============
Row                         Limit        tt                   ss_hot               ss_cold              ff_cold              Least margin
==========================  ===========  ===================  ===================  ===================  ===================  ============
nf (dB)                     at most 4.5  2.038                2.58                 1.505                1.654                1.92
s11 (dB)                    at most -8   -17.78               -15.92               -14.55               -19.04               6.554
stability                   at least 1   9.591                10.9                 11.41                9.433                8.433
gain (dB)                   at least 20  21.58                20.82                22.23                21.86                0.824
calibrates_typical          at least 1   1                                                                                   0
calibrates                  at least 1   1                    1                    1                    1                    0
band_edge (dB)              at most 1.5  0.044                0.138                0.12                 0.08                 1.362
cal_time (us)               at most 2    1.876                1.876                1.876                1.876                0.1245
power (mW)                  at most 8    2.353                                                                               5.647
model_gain (dB)             at most 0.7  0.093                0.185                0.181                0.144                0.515
model_band_edge (dB)        at most 1.5  0.156 (worst of 16)  0.102 (worst of 16)  0.126 (worst of 16)  0.118 (worst of 16)  1.344
model_cal_time (us)         at most 2    1.9                  1.9                  1.9                  1.9                  0.1
controller_bench            at most 0    0                                                                                   0
controller_reset            at most 0    0                                                                                   0
controller_setup_slow (ns)  at least 0   9.618                                                                               9.618
controller_hold_slow (ns)   at least 0   0.5676                                                                              0.5676
controller_setup_fast (ns)  at least 0   9.847                                                                               9.847
controller_hold_fast (ns)   at least 0   0.1947                                                                              0.1947
controller_routing          at most 0    0                                                                                   0
==========================  ===========  ===================  ===================  ===================  ===================  ============
