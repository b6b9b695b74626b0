* Detector controls of the calibration sequence, on the controller's 50 ns grid
* A trial without a decision runs from 110 ns, then two trials whose CB phases end at 710 and
* 1060 ns. The benches add DET_EN and the comparator clock.
VRST rst_in 0 PWL(0 0 110n 0 111n {vdd} 160n {vdd} 161n 0 260n 0 261n {vdd} 310n {vdd} 311n 0
+ 410n 0 411n {vdd} 460n {vdd} 461n 0 560n 0 561n {vdd} 610n {vdd} 611n 0
+ 760n 0 761n {vdd} 810n {vdd} 811n 0 910n 0 911n {vdd} 960n {vdd} 961n 0)
VSA sa_in 0 PWL(0 0 110n 0 111n {vdd} 260n {vdd} 261n 0 410n 0 411n {vdd} 560n {vdd} 561n 0
+ 760n 0 761n {vdd} 910n {vdd} 911n 0)
VSB sb_in 0 PWL(0 0 260n 0 261n {vdd} 410n {vdd} 411n 0 560n 0 561n {vdd} 710n {vdd} 711n 0
+ 910n 0 911n {vdd} 1060n {vdd} 1061n 0)
XBRST det_rst rst_in vsup 0 sg13g2_buf_1
XBSA smp_a sa_in vsup 0 sg13g2_buf_1
XBSB smp_b sb_in vsup 0 sg13g2_buf_1
