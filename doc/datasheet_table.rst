.. Typed out by bronc/datasheet.py from spec/values.csv of CI run on a clean clone, commit e487ab1; do not edit.

==========================  ===========  ===================  =================  ===================  ===================  ============
Row                         Limit        tt                   ss_hot             ss_cold              ff_cold              Least margin
==========================  ===========  ===================  =================  ===================  ===================  ============
nf (dB)                     at most 4.5  1.779                2.276              1.474                1.371                2.224
s11 (dB)                    at most -8   -19.86               -18.95             -18.68               -19.74               10.68
stability                   at least 1   6.061                6.641              8.28                 5.728                4.728
gain (dB)                   at least 20  22.92                22.06              22.34                23.58                2.056
calibrates_typical          at least 1   1                                                                                 0
calibrates                  at least 1   1                    1                  1                    1                    0
band_edge (dB)              at most 1.5  0.05                 0.085              0.049                0.026                1.415
cal_time (us)               at most 2    1.876                1.876              1.876                1.876                0.1245
power (mW)                  at most 8    2.853                                                                             5.147
model_gain (dB)             at most 0.7  0.098                0.13               0.125                0.15                 0.55
model_band_edge (dB)        at most 1.5  0.204 (worst of 16)  0.3 (worst of 16)  0.141 (worst of 16)  0.123 (worst of 16)  1.2
model_cal_time (us)         at most 2    1.9                  1.9                1.9                  1.9                  0.1
controller_bench            at most 0    0                                                                                 0
controller_reset            at most 0    0                                                                                 0
controller_setup_slow (ns)  at least 0   9.618                                                                             9.618
controller_hold_slow (ns)   at least 0   0.5676                                                                            0.5676
controller_setup_fast (ns)  at least 0   9.847                                                                             9.847
controller_hold_fast (ns)   at least 0   0.1947                                                                            0.1947
controller_routing          at most 0    0                                                                                 0
==========================  ===========  ===================  =================  ===================  ===================  ============
