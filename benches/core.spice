Bronc core: gain at 2.44 GHz at the bank code of highest gain
.include spice/bronc.spice
.include spice/bias.spice
.include spice/bank_bias.spice
.include spice/detector.spice
.include spice/comparator.spice
.include benches/mixer_quad.spice

VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
IREF iref 0 20u
VS src 0 dc 0 ac 1
RS src rfin 50

* bank and detector controls
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VBH bh 0 {vdd}
VOFF off 0 0

XLNA rfin tank iref b0 b1 b2 b3 bh off off off off off comp_out off vdd vddd 0 bronc
XMIX tank vdd 0 ifp ifn 0 mixer_quad

.control
op
let supply = v(vdd)
set supply_value = "$&supply"

* gain at every code, BH closed
setplot const
let best = -1e9
let best_code = -1
let code = 0
while code lt 16
  let level0 = $supply_value*(code - 2*floor(code/2))
  let level1 = $supply_value*(floor(code/2) - 2*floor(code/4))
  let level2 = $supply_value*(floor(code/4) - 2*floor(code/8))
  let level3 = $supply_value*floor(code/8)
  alter VB0 dc = $&level0
  alter VB1 dc = $&level1
  alter VB2 dc = $&level2
  alter VB3 dc = $&level3
  ac lin 1 2.44e9 2.44e9
  let gain = mean(db(v(tank)))
  set gain_value = "$&gain"
  setplot const
  let better = $gain_value gt best
  let best_code = best_code + (code - best_code)*better
  let best = best + ($gain_value - best)*better
  let code = code + 1
end

echo "gain_db = $&best"
echo "code = $&best_code"
.endc
.end
