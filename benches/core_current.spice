Core current: bias mirror, replica and cascode core
.include spice/bronc.spice
.include benches/mixer_quad.spice

* supplies and reference
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
IREF iref 0 20u

* quiet input, code 7
RS rfin 0 50
VB0 b0 0 {vdd}
VB1 b1 0 {vdd}
VB2 b2 0 {vdd}
VB3 b3 0 0
VBH bh 0 {vdd}
VOFF off 0 0

XLNA rfin tank iref b0 b1 b2 b3 bh off off off off off comp_out off vdd vddd 0 bronc
XMIX tank vdd 0 ifp ifn 0 mixer_quad

.control
save v(vdd) v(tank) @l.xlna.ld[i] @n.xlna.xbias.xm1r.nsg13_lv_nmos[ids] i(VDD) i(IREF)
tran 1n 200n 0 1n

* core current through Ld
meas tran ild avg @l.xlna.ld[i] from=150n to=200n
meas tran irep avg @n.xlna.xbias.xm1r.nsg13_lv_nmos[ids] from=150n to=200n
meas tran isup avg i(VDD) from=150n to=200n

let idd_core_ma = 1e3*ild
let irep_ua = 1e6*irep
let ratio = ild/irep
let isup_ma = -1e3*isup
echo "idd_core_ma = $&idd_core_ma"
echo "replica_ua = $&irep_ua"
echo "mirror_ratio = $&ratio"
echo "idd_supply_ma = $&isup_ma"
.endc
.end
