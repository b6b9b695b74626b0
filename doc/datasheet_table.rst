.. Typed out by bronc/datasheet.py from spec/values.csv of CI on a clean clone, 1104 s; do not edit.

==========================  ===========  ===================  ===================  ===================  ===================  ============
Row                         Limit        tt                   ss_hot               ss_cold              ff_cold              Least margin
==========================  ===========  ===================  ===================  ===================  ===================  ============
nf (dB)                     at most 4.5  1.879                2.345                1.402                1.551                2.155
s11 (dB)                    at most -8   -16.77               -14.99               -13.88               -18.03               5.878
stability                   at least 1   8.931                10.06                10.78                8.852                7.852
gain (dB)                   at least 20  21.88                21.17                22.48                22.14                1.166
calibrates_typical          at least 1   1                                                                                   0
calibrates                  at least 1   1                    1                    1                    1                    0
band_edge (dB)              at most 1.5  0.022                0.054                0.03                 0.045                1.446
cal_time (us)               at most 2    1.876                1.876                1.876                1.876                0.1245
power (mW)                  at most 8    2.358                                                                               5.642
model_gain (dB)             at most 0.7  0.087                0.162                0.158                0.129                0.538
model_band_edge (dB)        at most 1.5  0.035 (worst of 16)  0.173 (worst of 16)  0.201 (worst of 16)  0.147 (worst of 16)  1.299
model_cal_time (us)         at most 2    1.9                  1.9                  1.9                  1.9                  0.1
controller_bench            at most 0    0                                                                                   0
controller_reset            at most 0    0                                                                                   0
controller_setup_slow (ns)  at least 0   9.618                                                                               9.618
controller_hold_slow (ns)   at least 0   0.5676                                                                              0.5676
controller_setup_fast (ns)  at least 0   9.847                                                                               9.847
controller_hold_fast (ns)   at least 0   0.1947                                                                              0.1947
controller_routing          at most 0    0                                                                                   0
==========================  ===========  ===================  ===================  ===================  ===================  ============
