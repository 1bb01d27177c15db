alfdelta quantizer testbench, quantizer alone
* ----------------------------------------------------------------------------
* quantizer_alone.sp  Delay change of the quantizer with its DAC switches
* ----------------------------------------------------------------------------

.param per  = 15.625n
.param tclk = 2n
.param tin  = {tclk + 50p + per/4}
.param d0 = 0  d1 = 0  d2 = 0  d3 = 0  d4 = 0  d5 = 0  d6 = 0  d7 = 0

* ----------------------------------------------------------------------------
* Supply, bias and clock
* ----------------------------------------------------------------------------

Vdd   vdd  0  {vdd}

* The bias cell's 10 uA, and the DAC tails as 2 x I1 and 2 x I2
Iib   vdd  ib    10u
Itl1  tail1 0    19.84u
Itl2  tail2 0    5.56u

Vclk  clks 0  PULSE(0 {vdd} {tclk} 100p 100p {per/2 - 100p} {per})
Rclk  clks clk 50

* ----------------------------------------------------------------------------
* Input, one value for each sample
* ----------------------------------------------------------------------------

* Each value dk is held across rising edge k and changes a quarter period later, after the
* StrongARM has decided, which leaves the preamplifier three quarters of a period to settle.
Vxp  x2ps 0 PWL(0 {0.6 + d0/2}
+    {tin}         {0.6 + d0/2}  {tin + 100p}         {0.6 + d1/2}
+    {tin + per}   {0.6 + d1/2}  {tin + per + 100p}   {0.6 + d2/2}
+    {tin + 2*per} {0.6 + d2/2}  {tin + 2*per + 100p} {0.6 + d3/2}
+    {tin + 3*per} {0.6 + d3/2}  {tin + 3*per + 100p} {0.6 + d4/2}
+    {tin + 4*per} {0.6 + d4/2}  {tin + 4*per + 100p} {0.6 + d5/2}
+    {tin + 5*per} {0.6 + d5/2}  {tin + 5*per + 100p} {0.6 + d6/2}
+    {tin + 6*per} {0.6 + d6/2}  {tin + 6*per + 100p} {0.6 + d7/2})
Vxn  x2ns 0 PWL(0 {0.6 - d0/2}
+    {tin}         {0.6 - d0/2}  {tin + 100p}         {0.6 - d1/2}
+    {tin + per}   {0.6 - d1/2}  {tin + per + 100p}   {0.6 - d2/2}
+    {tin + 2*per} {0.6 - d2/2}  {tin + 2*per + 100p} {0.6 - d3/2}
+    {tin + 3*per} {0.6 - d3/2}  {tin + 3*per + 100p} {0.6 - d4/2}
+    {tin + 4*per} {0.6 - d4/2}  {tin + 4*per + 100p} {0.6 - d5/2}
+    {tin + 5*per} {0.6 - d5/2}  {tin + 5*per + 100p} {0.6 - d6/2}
+    {tin + 6*per} {0.6 - d6/2}  {tin + 6*per + 100p} {0.6 - d7/2})
Rxp  x2ps x2p 50
Rxn  x2ns x2n 50

* ----------------------------------------------------------------------------
* Quantizer, DAC switches and the wire loads between the blocks
* ----------------------------------------------------------------------------

Xq   vdd 0 x2p x2n clk ib dp dn dout quantizer

* The DAC switch pairs are drawn as devices, so the quantizer is the only cell.
* DAC1 into the first integrator's virtual ground
XM1p   d1p dp tail1 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM1n   d1n dn tail1 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Vam1p  vg1 d1p 0
Vam1n  vg1 d1n 0
Vvg1   vg1 0   0.6

* DAC2 into the gm-C output loads
XM2p   x2p dp tail2 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM2n   x2n dn tail2 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XRzp   x2p zp  0 rppd w=1u l=67.01u m=1 b=0
XRzn   x2n zn  0 rppd w=1u l=67.01u m=1 b=0
XC2p   zp  0   cap_cmim w=25.76u l=25.76u m=1
XC2n   zn  0   cap_cmim w=25.76u l=25.76u m=1

Cx2p   x2p  0  15f
Cx2n   x2n  0  15f
Cdp    dp   0  20f
Cdn    dn   0  20f
Cclk   clk  0  50f

.save v(vdd) v(clk) v(dout) i(vam1p)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
let per    = 15.625e-9
let tfirst = 2.05e-9
let small  = 0.1e-3
let large  = 100e-3

* Trip point search from each side
* Every trial puts two samples 100 mV on the other side ahead of the sample that is read, and the
* toggling runs repeat that history ahead of their 0.1 mV sample, with the same time step. A
* decision 0.1 mV from the trip point follows both: the DAC2 current through the 50 ohm input
* resistors moves x2 by 0.28 mV with the last decisions, and at ff_cold a 20 ps step limit alone
* turned one. The hysteresis read here is about 0.56 mV below the quantizer's own.
let trips = vector(2)*0
let side  = 0
while side < 2
  let prior = (2*side - 1)*large
  let low   = -10e-3
  let high  = 10e-3
  let step  = 0
  while step < 11
    let mid   = (low + high)/2
    let first = mid + prior
    alterparam d0 = $&first
    alterparam d1 = $&first
    alterparam d2 = $&mid
    reset
    tran 10p 44n 0 20p
    let last = length(time) - 1
    if v(dout)[last] > v(vdd)[last]/2
      let high = mid
    else
      let low = mid
    end
    destroy all
    let step = step + 1
  end
  let trips[$&side] = (low + high)/2

  * The extracted quantizer trips 1 mV to 2.3 mV below zero at the four corners, so
  * a window of +-10 mV gives the old window's 10 uV in 11 trials in place of 14.
  * A trip at the window's edge names a vector that does not exist, and the
  * error voids the run.
  if abs(trips[$&side]) > 9.5e-3
    echo "error: the trip point lies at the edge of the +-10 mV search window"
    let outside = search_window_missed_the_trip_point
  end
  let side = side + 1
end
let rising  = trips[0]
let falling = trips[1]

* Toggling runs, one from each side: sample 2 is 0.1 mV past that side's trip point, sample 3
* 100 mV past the other's, sample 4 100 mV past its own
let delay  = vector(6)*0
let side = 0
while side < 2
  let sign  = 1 - 2*side
  let trip  = trips[$&side]
  let otherside = 1 - side
  let other = trips[$&otherside]
  let d0 = trip - sign*large
  let d2 = trip + sign*small
  let d3 = other - sign*large
  let d4 = trip + sign*large
  alterparam d0 = $&d0
  alterparam d1 = $&d0
  alterparam d2 = $&d2
  alterparam d3 = $&d3
  alterparam d4 = $&d4
  alterparam d5 = $&d3
  alterparam d6 = $&d4
  alterparam d7 = $&d3
  reset
  tran 10p 130n 0 20p

  * Delays, clock pin to DAC1 current midpoint
  let vhalf = v(vdd)[0]/2
  foreach index 2 3 4
    let edge   = tfirst + $index*per
    let before = edge + 0.3*per
    let after  = edge + 0.95*per
    let opened = edge - 0.25*per
    let tclock = 0
    let tdac   = 0
    meas tran tclock when v(clk)=$&vhalf rise=1 td=$&opened > /dev/null
    meas tran ibefore find i(vam1p) at=$&before > /dev/null
    meas tran iafter find i(vam1p) at=$&after > /dev/null
    let imid = (ibefore + iafter)/2
    meas tran tdac when i(vam1p)=$&imid cross=1 td=$&before > /dev/null
    let slot = 3*side + $index - 2
    let delay[$&slot] = tdac - tclock
  end
  destroy all
  let side = side + 1
end
let change = max(abs(delay[0] - delay[2]), abs(delay[3] - delay[5]))

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let trip_mv = (rising + falling)/2*1e3
print trip_mv
let hysteresis_mv = (rising - falling)*1e3
print hysteresis_mv
let delay_small_ns = delay[0]*1e9
print delay_small_ns
let delay_small_ns = delay[3]*1e9
print delay_small_ns
let delay_large_ns = delay[2]*1e9
print delay_large_ns
let delay_large_ns = delay[5]*1e9
print delay_large_ns
let delay_change_pct = 100*change/per
print delay_change_pct
foreach slot 0 1 2 3 4 5
  let eld_ratio = delay[$slot]/per
  print eld_ratio
end
.endc

.end
