Detector two-tone trial and tank load
* Two trials, tones 1 dB apart, the larger first at 2.40 GHz and then at 2.48 GHz, after the
* controller's trial without a decision

.param amp_hi=0.275
.param amp_lo=0.245
.param fa=2.40G
.param fb=2.48G

* supplies
VSUP vsup 0 {vdd}
VDET vdet 0 {vdd}
VCMP vcmp 0 {vdd}

* control lines through kit buffers
VEN en_pwl 0 PWL(0 0 10n 0 11n {vdd} 1120n {vdd} 1121n 0)
VENX en_in en_pwl DC 0
.include benches/detector_sequence.inc
VCK ck_in 0 PWL(0 0 735n 0 736n {vdd} 760n {vdd} 761n 0 1085n 0 1086n {vdd} 1110n {vdd} 1111n 0)
XBEN det_en en_in vsup 0 sg13g2_buf_1
XBCK clk ck_in vsup 0 sg13g2_buf_1

* tone envelopes: trial one has the larger tone at 2.40 GHz, trial two at 2.48 GHz
* The generator follows the controller's edge by 1 ns, so the tone outlasts the sample switch.
VENVA enva 0 PWL(0 0 111n 0 112n {amp_hi} 261n {amp_hi} 262n 0 411n 0 412n {amp_hi} 561n {amp_hi} 562n 0
+ 761n 0 762n {amp_lo} 911n {amp_lo} 912n 0)
VENVB envb 0 PWL(0 0 261n 0 262n {amp_lo} 411n {amp_lo} 412n 0 561n 0 562n {amp_lo} 761n {amp_lo} 762n 0
+ 911n 0 912n {amp_hi} 1111n {amp_hi} 1112n 0)
BTONE gen 0 V = {vdd} + v(enva)*sin(2*pi*{fa}*time) + v(envb)*sin(2*pi*{fb}*time)
VACS src gen DC 0 AC 1
RSRC src tank 600

XDUT tank det_en det_rst smp_a smp_b va vb vdet 0 detector
XCMP va vb clk det_en out vcmp 0 comparator

* With the detector enabled and every switch open, VA, VB and H have no DC path, and the
* operating point for the second AC run failed at ss, 1.32 V, -40 C. 1 TOhm shunts give it one.
.options method=gear rshunt=1e12
.save v(tank) v(src) v(xdut.din) v(va) v(vb) v(out) i(vdet) v(vsup)

.control
tran 10p 1300n 0 10p

* held samples, after SMP_B opens and before the comparator clock rises half a period later
meas tran va_one avg v(va) from=718n to=733n
meas tran vb_one avg v(vb) from=718n to=733n
meas tran va_two avg v(va) from=1068n to=1083n
meas tran vb_two avg v(vb) from=1068n to=1083n

* amplitudes at the tank and at the follower gate
meas tran tank_max_a max v(tank) from=530n to=555n
meas tran tank_min_a min v(tank) from=530n to=555n
meas tran din_max_a max v(xdut.din) from=530n to=555n
meas tran din_min_a min v(xdut.din) from=530n to=555n
meas tran din_max_b max v(xdut.din) from=680n to=705n
meas tran din_min_b min v(xdut.din) from=680n to=705n

* decisions read as the controller would, just before its next edge
meas tran out_one find v(out) at=759n
meas tran out_two find v(out) at=1109n

* supply current, tracking and disabled
meas tran idd_on avg i(vdet) from=630n to=700n
meas tran idd_off avg i(vdet) from=1250n to=1300n

let din_a = 500*(din_max_a - din_min_a)
let din_b = 500*(din_max_b - din_min_b)
let tank_a = 500*(tank_max_a - tank_min_a)
let db_step = 20*log10(din_a/din_b)
let diff_one = 1000*(va_one - vb_one)
let diff_two = 1000*(va_two - vb_two)
let slope = (diff_one - diff_two)/(2*db_step)
let offset = (diff_one + diff_two)/2
let vdd_now = v(vsup)[0]
let dec_one = out_one gt vdd_now/2
let dec_two = out_two gt vdd_now/2
let idd_on_ua = -1e6*idd_on
let idd_off_ua = -1e6*idd_off
let tap_ratio = din_a/tank_a
let va_v = va_one
let vb_v = vb_one
let held = vector(4)
let held[0] = va_one
let held[1] = vb_one
let held[2] = va_two
let held[3] = vb_two
let vmin = vecmin(held)
let vmax = vecmax(held)

echo "va_v = $&va_v"
echo "vb_v = $&vb_v"
echo "diff_mv = $&diff_one"
echo "diff_swap_mv = $&diff_two"
echo "slope_mv_per_db = $&slope"
echo "offset_mv = $&offset"
echo "vab_min_v = $&vmin"
echo "vab_max_v = $&vmax"
echo "din_a_mv = $&din_a"
echo "din_b_mv = $&din_b"
echo "tap_ratio = $&tap_ratio"
echo "decision_one = $&dec_one"
echo "decision_two = $&dec_two"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"

* tank load at 2.44 GHz, from the small-signal current through the source resistor
set vdd_value = "$&vdd_now"
ac lin 1 2.44G 2.44G
let w = 2*pi*2.44e9
let y = (v(src) - v(tank))/(600*v(tank))
let c_off = 1e15*imag(y)/w
let r_off = 1e-3/real(y)
echo "tank_c_off_ff = $&c_off"
echo "tank_r_off_kohm = $&r_off"
alter venx dc = $vdd_value
ac lin 1 2.44G 2.44G
let w = 2*pi*2.44e9
let y = (v(src) - v(tank))/(600*v(tank))
let c_on = 1e15*imag(y)/w
let r_on = 1e-3/real(y)
echo "tank_c_on_ff = $&c_on"
echo "tank_r_on_kohm = $&r_on"
.endc
.end
