Comparator: 1 mV decisions in half a clock period at the detector window's ends

VSUP vsup 0 {vdd}
VCMP vcmp 0 {vdd}

* clock as from the controller
VCK ck_in 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
XBCK clk ck_in vsup 0 sg13g2_buf_2

* enable
VEN en_in 0 PWL(0 {vdd} 400n {vdd} 401n 0)
XBEN en en_in vsup 0 sg13g2_buf_1

* +-1 mV at 0.20 V and 0.45 V common mode, through 1 kOhm onto 1 pF
* The sign flips 25 ns before the second and fourth clocks, as VB settles after SMP_B opens.
VP inp_src 0 PWL(0 0.2005 124n 0.2005 125n 0.1995 199n 0.1995 200n 0.4505 324n 0.4505 325n 0.4495)
VN inn_src 0 PWL(0 0.1995 124n 0.1995 125n 0.2005 199n 0.2005 200n 0.4495 324n 0.4495 325n 0.4505)
RP inp_src inp 1k
RN inn_src inn 1k
XCA inp 0 cap_cmim w=25.82u l=25.82u
XCB inn 0 cap_cmim w=25.82u l=25.82u

XDUT inp inn clk en out vcmp 0 comparator
XBCO comp_out out vsup 0 sg13g2_buf_1

* OUT starts low, so the first decision is a rising edge
.ic v(xdut.q)={vdd} v(xdut.qb)=0

.options method=gear
.save v(out) v(clk) i(vcmp) v(vsup) v(inp) v(inn) v(xdut.a2p) v(xdut.a2n)

.control
tran 20p 500n 0 20p
let vth = 0.5*v(vsup)[0]
meas tran out_1 find v(out) at=75n
meas tran out_2 find v(out) at=175n
meas tran out_3 find v(out) at=275n
meas tran out_4 find v(out) at=375n
meas tran ck_1 when v(clk)=$&vth rise=1
meas tran ck_2 when v(clk)=$&vth rise=2
meas tran ck_3 when v(clk)=$&vth rise=3
meas tran ck_4 when v(clk)=$&vth rise=4
meas tran t_1 when v(out)=$&vth cross=1
meas tran t_2 when v(out)=$&vth cross=2
meas tran t_3 when v(out)=$&vth cross=3
meas tran t_4 when v(out)=$&vth cross=4
meas tran idd_low avg i(vcmp) from=120n to=148n
meas tran idd_high avg i(vcmp) from=60n to=95n
meas tran idd_off avg i(vcmp) from=420n to=448n

* preamplifier gain with CLK low
let pre_in = v(inp) - v(inn)
let pre_out = v(xdut.a2p) - v(xdut.a2n)
meas tran pre_in_low find pre_in at=45n
meas tran pre_out_low find pre_out at=45n
meas tran pre_in_high find pre_in at=245n
meas tran pre_out_high find pre_out at=245n
let gain_low = pre_out_low/pre_in_low
let gain_high = pre_out_high/pre_in_high

* decisions and delays
let ok_1 = out_1 gt vth
let ok_2 = out_2 lt vth
let ok_3 = out_3 gt vth
let ok_4 = out_4 lt vth
let wrong = 4 - ok_1 - ok_2 - ok_3 - ok_4
let delays = vector(4)
let delays[0] = t_1 - ck_1
let delays[1] = t_2 - ck_2
let delays[2] = t_3 - ck_3
let delays[3] = t_4 - ck_4
let resolve_ns = 1e9*vecmax(delays)
let preamp_ua = -1e6*idd_low
let active_ua = -1e6*idd_high
let idle_ua = -1e6*idd_off
echo "wrong_decisions = $&wrong"
echo "resolve_ns = $&resolve_ns"
echo "preamp_ua = $&preamp_ua"
echo "idle_ua = $&idle_ua"
echo "preamp_gain_low = $&gain_low"
echo "preamp_gain_high = $&gain_high"
echo "active_ua = $&active_ua"
.endc
.end
