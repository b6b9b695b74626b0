Detector offset: the same tone held on CA and on CB, read after the comparator clock
* Two trials of the calibration sequence at 2.44 GHz. The first has equal tones in both phases,
* the second a tone 1 dB lower on CB, which gives the slope in mV/dB.

.param amp=0.26
.param step_db=1
.param ftone=2.44G

* time step limit
* The model bench rewrites this line to 50 ps, and gear to trap, to keep a mismatch sample under a
* minute.
.csparam tmax=10p

* supplies
VSUP vsup 0 {vdd}
VDET vdet 0 {vdd}
VCMP vcmp 0 {vdd}

* control lines through kit buffers
* comp_clk rises 25 ns after SMP_B opens and stays high for one cycle.
VEN en_in 0 PWL(0 0 10n 0 11n {vdd})
.include benches/detector_sequence.inc
VCK ck_in 0 PWL(0 0 735n 0 736n {vdd} 785n {vdd} 786n 0 1085n 0 1086n {vdd} 1135n {vdd} 1136n 0)
XBEN det_en en_in vsup 0 sg13g2_buf_1
XBCK clk ck_in vsup 0 sg13g2_buf_2

* tone while the sample switch holds, off during each reset, as tone_req
* The generator follows the controller's edge by 1 ns, so the tone outlasts the sample switch.
VENV env 0 PWL(0 0 161n 0 162n 1 261n 1 262n 0 311n 0 312n 1 411n 1 412n 0 461n 0 462n 1 561n 1 562n 0
+ 611n 0 612n 1 711n 1 712n 0 811n 0 812n 1 911n 1 912n 0
+ 961n 0 962n {pow(10, -step_db/20)} 1061n {pow(10, -step_db/20)} 1062n 0)
BTONE gen 0 V = {vdd} + {amp}*v(env)*sin(2*pi*{ftone}*time)
RSRC gen tank 600

XDUT tank det_en det_rst smp_a smp_b va vb vdet 0 detector
XCMP va vb clk det_en out vcmp 0 comparator

* wire loads of the top level
XWA va 0 cparasitic c=5f
XWB vb 0 cparasitic c=5f

.options method=gear
.save v(tank) v(va) v(vb) v(clk) v(out) v(vsup)

.control
tran $&tmax 1160n 0 $&tmax

* held levels before each clock edge and once the decision has settled
meas tran va_pre_one find v(va) at=730n
meas tran vb_pre_one find v(vb) at=730n
meas tran va_one find v(va) at=758n
meas tran vb_one find v(vb) at=758n
meas tran va_two find v(va) at=1108n
meas tran vb_two find v(vb) at=1108n
meas tran va_pre_two find v(va) at=1080n
meas tran vb_pre_two find v(vb) at=1080n

* tone step at the tank, from the CB phases of both trials
meas tran tank_max_one max v(tank) from=680n to=705n
meas tran tank_min_one min v(tank) from=680n to=705n
meas tran tank_max_two max v(tank) from=1030n to=1055n
meas tran tank_min_two min v(tank) from=1030n to=1055n

let step_db = 20*log10((tank_max_one - tank_min_one)/(tank_max_two - tank_min_two))
let offset = 1000*(va_one - vb_one)
let offset_pre = 1000*(va_pre_one - vb_pre_one)
let kick = offset - offset_pre
let slope = (1000*(va_two - vb_two) - offset)/step_db
let offset_db = offset/slope

* CA holds while CB takes the second trial's lower tone, so VA moves by the input pair's coupling
let coupling = (va_pre_two - va_pre_one)/(vb_pre_two - vb_pre_one)
let slope_b = 1000*(vb_pre_one - vb_pre_two)/step_db
echo "offset_mv = $&offset"
echo "offset_db = $&offset_db"
echo "slope_mv_per_db = $&slope"
echo "offset_before_clock_mv = $&offset_pre"
echo "kick_mv = $&kick"
echo "coupling = $&coupling"
echo "slope_b_mv_per_db = $&slope_b"
echo "tone_step_db = $&step_db"
echo "va_v = $&va_one"
echo "vb_v = $&vb_one"
.endc
.end
