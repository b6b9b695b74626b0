Comparator offset: trip point by binary search at the detector window's two ends
.param cm=0.2
.param dif=0

* search window and resolution
* The model bench rewrites these lines to search once, at a sample's own common mode, in 10 steps.
.csparam low_cm=0.20
.csparam high_cm=0.45
.csparam sides=2
.csparam steps=12

* supplies
VSUP vsup 0 {vdd}
VCMP vcmp 0 {vdd}

* enable and clock
VEN en_in 0 {vdd}
XBEN en en_in vsup 0 sg13g2_buf_1
VCK ck_in 0 PULSE(0 {vdd} 5n 1n 1n 30n 100n)
XBCK clk ck_in vsup 0 sg13g2_buf_2

* inputs held on 1 pF
VP inp_src 0 {cm + dif/2}
VN inn_src 0 {cm - dif/2}
RP inp_src inp 10k  ; 10 kOhm leaves the latch's kick on the caps
RN inn_src inn 10k
XCA inp 0 cap_cmim w=25.82u l=25.82u
XCB inn 0 cap_cmim w=25.82u l=25.82u

* comparator and output buffer
XDUT inp inn clk en out vcmp 0 comparator
XBCO comp_out out vsup 0 sg13g2_buf_1
.ic v(xdut.q)={vdd} v(xdut.qb)=0

.options method=gear noinit
.save v(out) v(xdut.x1) v(xdut.x2) v(vsup)

.control
* Every vector the search keeps is made here first, because a vector made after a transient
* belongs to its plot, which is destroyed.
let vth = 0
let top = 0
let bottom = 0
let high = 0
let lo = 0
let hi = 0
let mid = 0
let step = 0
let bottom_span = 0
let span = 25e-3
let undecided = 0
let offsets = vector(2)
let resolution = vector(2)

* One transient for each decision, read 24 ns after the clock rises. A decision counts only
* where X1 and X2 have split by more than half the supply, to catch a stalled latch.
let side = 0
while side lt sides
  let cm_now = low_cm*(side eq 0) + high_cm*(side eq 1)
  alterparam cm = $&cm_now

  * trip point inside the span
  alterparam dif = $&span
  reset
  tran 50p 30n
  let vth = 0.5*v(vsup)[0]
  let top = v(out)[length(v(out))-1] gt vth
  let undecided = undecided + (abs(v(xdut.x1)[length(v(out))-1] - v(xdut.x2)[length(v(out))-1]) lt vth)
  destroy $curplot
  let bottom_span = -span
  alterparam dif = $&bottom_span
  reset
  tran 50p 30n
  let bottom = v(out)[length(v(out))-1] gt vth
  let undecided = undecided + (abs(v(xdut.x1)[length(v(out))-1] - v(xdut.x2)[length(v(out))-1]) lt vth)
  destroy $curplot
  let undecided = undecided + (top eq 0) + (bottom eq 1)

  * binary search
  let lo = -span
  let hi = span
  let step = 0
  while step lt steps
    let mid = (lo + hi)/2
    alterparam dif = $&mid
    reset
    tran 50p 30n
    let high = v(out)[length(v(out))-1] gt vth
    let undecided = undecided + (abs(v(xdut.x1)[length(v(out))-1] - v(xdut.x2)[length(v(out))-1]) lt vth)
    destroy $curplot
    let hi = mid*high + hi*(1 - high)
    let lo = lo*high + mid*(1 - high)
    let step = step + 1
  end
  let offsets[side] = 1e3*(lo + hi)/2
  let resolution[side] = 1e3*(hi - lo)
  let side = side + 1
end

let offset_low = offsets[0]
let resolution_low = resolution[0]
echo "offset_mv = $&offset_low"
echo "offset_low_mv = $&offset_low"
echo "cm_low_v = $&low_cm"
let resolution_mv = resolution_low
if sides gt 1
  let offset_high = offsets[1]
  let resolution_mv = vecmax(resolution)
  echo "offset_mv = $&offset_high"
  echo "offset_high_mv = $&offset_high"
  echo "cm_high_v = $&high_cm"
end
echo "resolution_mv = $&resolution_mv"
echo "undecided = $&undecided"

* stalled or out-of-span search fails
if undecided gt 0
  echo "error: comparator undecided or trip point outside +-25 mV"
  let void_run = no_such_vector
end
.endc
.end
