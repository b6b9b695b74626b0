Bronc start-up: supply and reference ramped from zero
.include spice/bronc.spice
.include benches/mixer_quad.spice

* supply and reference ramp together in 100 ns
VDD vdd 0 DC {vdd} PWL(0 0 100n {vdd})
VDDD vddd 0 DC {vdd} PWL(0 0 100n {vdd})
IREF iref 0 DC 20u PWL(0 0 100n 20u)

* quiet input, code 7
RS rfin 0 50
VB0 b0 0 DC {vdd} PWL(0 0 100n {vdd})
VB1 b1 0 DC {vdd} PWL(0 0 100n {vdd})
VB2 b2 0 DC {vdd} PWL(0 0 100n {vdd})
VB3 b3 0 0
VBH bh 0 DC {vdd} PWL(0 0 100n {vdd})
VOFF off 0 0

XLNA rfin tank iref b0 b1 b2 b3 bh off off off off off comp_out off vdd vddd 0 bronc
XMIX tank vdd 0 ifp ifn 0 mixer_quad

.control
* The operating point at the full supply (the sources' DC values) is the value the ramp must
* reach. A loop that stays off never enters the 5% band, and then reads as the whole 3 us.
op
let final = @l.xlna.ld[i]
let final_loop = @n.xlna.xbias.xbn1.nsg13_lv_nmos[ids]
set final_value = $&final
set final_loop_value = $&final_loop

save @l.xlna.ld[i] @n.xlna.xbias.xbn1.nsg13_lv_nmos[ids]
tran 1n 3u 0 1n
let error = abs(@l.xlna.ld[i]/$final_value - 1)
let outside = time*(error gt 0.05)
let t_settle = vecmax(outside)
meas tran ild_end find @l.xlna.ld[i] at=3u
meas tran loop_end find @n.xlna.xbias.xbn1.nsg13_lv_nmos[ids] at=3u

let startup_time_us = 1e6*t_settle
let idd_core_final_ma = 1e3*$final_value
let idd_core_end_ma = 1e3*ild_end
let loop_final_ua = 1e6*$final_loop_value
let loop_end_ua = 1e6*loop_end
echo "startup_time_us = $&startup_time_us"
echo "idd_core_final_ma = $&idd_core_final_ma"
echo "idd_core_end_ma = $&idd_core_end_ma"
echo "loop_final_ua = $&loop_final_ua"
echo "loop_end_ua = $&loop_end_ua"
.endc
.end
