Bronc calibration: whole circuit with the controller in Icarus
.include spice/bronc.spice
.include benches/mixer_quad.spice
.include benches/cal_ctrl_cosim.inc

* supplies and reference
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
IREF iref 0 20u

* 20 MHz clock and reset
VCLK clk_src 0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
RCLK clk_src clk 50
VRST rst_src 0 PWL(0 0 50n 0 51n {vdd})
RRST rst_src rst_n 50

* loopback tone, then small tones from 2.00 us
BSRC src 0 V = 0.02*(v(tone_req)/{vdd})*((v(tone_hi)/{vdd})*sin(2*pi*2.48e9*time) + (1-v(tone_hi)/{vdd})*sin(2*pi*2.40e9*time))
+ + 0.002*min(max((time-2.00e-6)/1e-9, 0), 1)*(sin(2*pi*2.40e9*time) + sin(2*pi*2.44e9*time) + sin(2*pi*2.48e9*time))
RS src rfin 50

XLNA rfin tank iref b0 b1 b2 b3 bh det_en det_rst smp_a smp_b comp_clk comp_out gain_low vdd vddd 0 bronc
VRADIOGAIN radio_gain_low 0 0  ; high gain after cal_done too, where the gain is measured
XMIX tank vdd 0 ifp ifn 0 mixer_quad

.control
save v(vdd) v(tank) v(rst_n) v(cal_done) v(b0) v(b1) v(b2) v(b3) v(bh) i(VDD) i(VDDD)
+ v(comp_clk) v(xlna.va) v(xlna.vb)
+ v(xlna.xcore.d0) v(xlna.xcore.d1a) v(xlna.xcore.d2a) v(xlna.xcore.d3a) v(xlna.xcore.dh)
tran 5p 2.11u 0 20p

* supply level, reset release and done
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran t_release when v(rst_n)=half rise=1
let done_times = time*(v(cal_done) gt half) + 1*(v(cal_done) le half)
let t_done = vecmin(done_times)

* detector idle current
* Read 20 ns after cal_done, or at 1.95 us where it never rose (cal_done then prints 0).
let t_idle = t_done*(t_done lt 1) + 1.93e-6*(t_done ge 1) + 20e-9
let t_idle_end = t_idle + 50e-9
meas tran idet avg i(VDDD) from=$&t_idle to=$&t_idle_end
let done = (t_done lt 1)*(abs(idet) lt 1e-6)

* receive power, small tones on
meas tran idd avg i(VDD) from=2.05e-6 to=2.10e-6
meas tran iddd avg i(VDDD) from=2.05e-6 to=2.10e-6
let power = -(idd + iddd)*supply*1e3

* final code
meas tran b0_end find v(b0) at=1.99e-6
meas tran b1_end find v(b1) at=1.99e-6
meas tran b2_end find v(b2) at=1.99e-6
meas tran b3_end find v(b3) at=1.99e-6
meas tran bh_end find v(bh) at=1.99e-6
let code = (b0_end gt half) + 2*(b1_end gt half) + 4*(b2_end gt half) + 8*(b3_end gt half)
let half_closed = (bh_end gt half)

* peaks under the loopback tone
meas tran tank_peak max v(tank) from=0 to=1.99e-6
meas tran d0_peak max v(xlna.xcore.d0) from=0 to=1.99e-6
meas tran d1_peak max v(xlna.xcore.d1a) from=0 to=1.99e-6
meas tran d2_peak max v(xlna.xcore.d2a) from=0 to=1.99e-6
meas tran d3_peak max v(xlna.xcore.d3a) from=0 to=1.99e-6
meas tran dh_peak max v(xlna.xcore.dh) from=0 to=1.99e-6

* comparator kickback on VA - VB
meas tran ck_rise_1 when v(comp_clk)=half rise=1
let ck_before_1 = ck_rise_1 - 2e-9
let ck_after_1 = ck_rise_1 + 20e-9
meas tran va_before_1 find v(xlna.va) at=$&ck_before_1
meas tran vb_before_1 find v(xlna.vb) at=$&ck_before_1
meas tran va_after_1 find v(xlna.va) at=$&ck_after_1
meas tran vb_after_1 find v(xlna.vb) at=$&ck_after_1
let vab_before_1 = 1e3*(va_before_1 - vb_before_1)
let vab_after_1 = 1e3*(va_after_1 - vb_after_1)

meas tran ck_rise_2 when v(comp_clk)=half rise=2
let ck_before_2 = ck_rise_2 - 2e-9
let ck_after_2 = ck_rise_2 + 20e-9
meas tran va_before_2 find v(xlna.va) at=$&ck_before_2
meas tran vb_before_2 find v(xlna.vb) at=$&ck_before_2
meas tran va_after_2 find v(xlna.va) at=$&ck_after_2
meas tran vb_after_2 find v(xlna.vb) at=$&ck_after_2
let vab_before_2 = 1e3*(va_before_2 - vb_before_2)
let vab_after_2 = 1e3*(va_after_2 - vb_after_2)

meas tran ck_rise_3 when v(comp_clk)=half rise=3
let ck_before_3 = ck_rise_3 - 2e-9
let ck_after_3 = ck_rise_3 + 20e-9
meas tran va_before_3 find v(xlna.va) at=$&ck_before_3
meas tran vb_before_3 find v(xlna.vb) at=$&ck_before_3
meas tran va_after_3 find v(xlna.va) at=$&ck_after_3
meas tran vb_after_3 find v(xlna.vb) at=$&ck_after_3
let vab_before_3 = 1e3*(va_before_3 - vb_before_3)
let vab_after_3 = 1e3*(va_after_3 - vb_after_3)

meas tran ck_rise_4 when v(comp_clk)=half rise=4
let ck_before_4 = ck_rise_4 - 2e-9
let ck_after_4 = ck_rise_4 + 20e-9
meas tran va_before_4 find v(xlna.va) at=$&ck_before_4
meas tran vb_before_4 find v(xlna.vb) at=$&ck_before_4
meas tran va_after_4 find v(xlna.va) at=$&ck_after_4
meas tran vb_after_4 find v(xlna.vb) at=$&ck_after_4
let vab_before_4 = 1e3*(va_before_4 - vb_before_4)
let vab_after_4 = 1e3*(va_after_4 - vb_after_4)

let kicks = vector(4)
let kicks[0] = abs(vab_after_1 - vab_before_1)
let kicks[1] = abs(vab_after_2 - vab_before_2)
let kicks[2] = abs(vab_after_3 - vab_before_3)
let kicks[3] = abs(vab_after_4 - vab_before_4)
let kick_max = vecmax(kicks)

let cal_time = (t_done - t_release)*1e6
echo "cal_done = $&done"
echo "cal_time_us = $&cal_time"
echo "power_mw = $&power"
echo "code = $&code"
echo "half_closed = $&half_closed"
let idet_ua = abs(idet)*1e6
echo "detector_idle_ua = $&idet_ua"
echo "peak_tank_v = $&tank_peak"
echo "peak_sw0_v = $&d0_peak"
echo "peak_sw1_v = $&d1_peak"
echo "peak_sw2_v = $&d2_peak"
echo "peak_sw3_v = $&d3_peak"
echo "peak_swh_v = $&dh_peak"
echo "vab_before_1_mv = $&vab_before_1"
echo "vab_after_1_mv = $&vab_after_1"
echo "vab_before_2_mv = $&vab_before_2"
echo "vab_after_2_mv = $&vab_after_2"
echo "vab_before_3_mv = $&vab_before_3"
echo "vab_after_3_mv = $&vab_after_3"
echo "vab_before_4_mv = $&vab_before_4"
echo "vab_after_4_mv = $&vab_after_4"
echo "kick_max_mv = $&kick_max"

* tank waveform for calibration_post.py
wrdata tank.txt v(tank)

* control waveforms on a 2 ns grid for the datasheet plot
* interpolate() reads plain vector names only, so the saved nodes are copied first.
set tranplot = $curplot
let wave_va = v(xlna.va)
let wave_vb = v(xlna.vb)
let wave_comp_clk = v(comp_clk)
let wave_b0 = v(b0)
let wave_b1 = v(b1)
let wave_b2 = v(b2)
let wave_b3 = v(b3)
let wave_bh = v(bh)
let wave_cal_done = v(cal_done)
let wave_grid = 2e-9*vector(1056)
setplot new
let time = {$tranplot}.wave_grid
settype time time
setscale time
let va = interpolate({$tranplot}.wave_va)
let vb = interpolate({$tranplot}.wave_vb)
let comp_clk = interpolate({$tranplot}.wave_comp_clk)
let b0 = interpolate({$tranplot}.wave_b0)
let b1 = interpolate({$tranplot}.wave_b1)
let b2 = interpolate({$tranplot}.wave_b2)
let b3 = interpolate({$tranplot}.wave_b3)
let bh = interpolate({$tranplot}.wave_bh)
let cal_done = interpolate({$tranplot}.wave_cal_done)
set wr_singlescale
set wr_vecnames
wrdata waveform.txt va vb comp_clk b0 b1 b2 b3 bh cal_done
.endc
.end
