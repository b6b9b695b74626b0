.. Typed out by bronc/datasheet.py from spec/values.csv of CI run on a clean clone, commit 6b768a3; do not edit.

==========================  ===========  ===================  ==================  ===================  ===================  ============
Row                         Limit        tt                   ss_hot              ss_cold              ff_cold              Least margin
==========================  ===========  ===================  ==================  ===================  ===================  ============
nf (dB)                     at most 4.5  1.745                2.231               1.456                1.347                2.269
s11 (dB)                    at most -8   -17.16               -17.17              -16.61               -17.75               8.607
stability                   at least 1   6.284                6.89                8.582                5.933                4.933
gain (dB)                   at least 20  22.73                21.87               22.09                23.4                 1.867
calibrates_typical          at least 1   1                                                                                  0
calibrates                  at least 1   1                    1                   1                    1                    0
band_edge (dB)              at most 1.5  0.055                0.07                0.195                0.021                1.305
cal_time (us)               at most 2    1.876                1.876               1.876                1.876                0.1245
power (mW)                  at most 8    2.853                                                                              5.147
model_gain (dB)             at most 0.7  0.096                0.135               0.126                0.148                0.552
model_band_edge (dB)        at most 1.5  0.193 (worst of 16)  0.28 (worst of 16)  0.148 (worst of 16)  0.124 (worst of 16)  1.22
model_cal_time (us)         at most 2    1.9                  1.9                 1.9                  1.9                  0.1
controller_bench            at most 0    0                                                                                  0
controller_reset            at most 0    0                                                                                  0
controller_setup_slow (ns)  at least 0   9.619                                                                              9.619
controller_hold_slow (ns)   at least 0   0.5659                                                                             0.5659
controller_setup_fast (ns)  at least 0   9.847                                                                              9.847
controller_hold_fast (ns)   at least 0   0.1977                                                                             0.1977
controller_routing          at most 0    0                                                                                  0
==========================  ===========  ===================  ==================  ===================  ===================  ============
