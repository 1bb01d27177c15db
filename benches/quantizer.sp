alfdelta quantizer testbench
* ----------------------------------------------------------------------------
* quantizer.sp  Trip point, loop delay and hold margin
* ----------------------------------------------------------------------------

.param per  = 15.625n
.param tclk = 2n
.param tin  = {tclk + 50p + per/4}
.param d0 = 0  d1 = 0  d2 = 0  d3 = 0  d4 = 0  d5 = 0  d6 = 0  d7 = 0

* ----------------------------------------------------------------------------
* Supplies, bias and clock
* ----------------------------------------------------------------------------

Vdd   vdd  0  {vdd}

* The bias cell has a supply of its own, so supply_ua is the quantizer's alone.
Vddb  vddb 0  {vdd}
Vrefs vrefs 0 0.6
Rref  vrefs vref 1k
Xbias vddb 0 vref ibota ibgmc ib ibtrim vcm1 vcm2 tail1 vg1 vg1 tail2 x2p x2n bias
Vibo  ibota  0 0.45
Vibg  ibgmc  0 0.45
Vibt  ibtrim 0 0.35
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
* Quantizer and DAC switches
* ----------------------------------------------------------------------------

Xq   vdd 0 x2p x2n clk ib dp dn dout quantizer

* DAC1 into the first integrator's virtual ground
Xd1    d1p d1n dp dn tail1 0 dac_switch
Vam1p  vg1 d1p 0
Vam1n  vg1 d1n 0
Vvg1   vg1 0   0.6

* DAC2 into the gm-C output loads
Xd2    x2p x2n dp dn tail2 0 dac_switch
XRzp   x2p zp  0 rppd w=1u l=67.01u m=1 b=0
XRzn   x2n zn  0 rppd w=1u l=67.01u m=1 b=0
XC2p   zp  0   cap_cmim w=25.76u l=25.76u m=1
XC2n   zn  0   cap_cmim w=25.76u l=25.76u m=1

.save v(vdd) v(clk) v(dout) i(vam1p) i(vdd) v(xq.clks) v(xq.q) v(xq.qb)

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
let margin = vector(2)*0
let isupply = 0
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

    * The slave counts as opaque when clks crosses half supply, and the hold margin is the time
    * from there to the first SR output crossing, taken on the 100 mV samples of the first run.
    if side = 0
      if $index > 2
        let tslave = 0
        let tq     = 0
        let tqb    = 0
        meas tran tslave when v(xq.clks)=$&vhalf rise=1 td=$&opened > /dev/null
        meas tran tq when v(xq.q)=$&vhalf cross=1 td=$&opened > /dev/null
        meas tran tqb when v(xq.qb)=$&vhalf cross=1 td=$&opened > /dev/null
        let hold = $index - 3
        let margin[$&hold] = min(tq, tqb) - tslave
      end
    end
  end
  if side = 0
    let tstart = tfirst + 2*per
    let tstop  = tfirst + 6*per
    meas tran supply avg i(vdd) from=$&tstart to=$&tstop > /dev/null
    let isupply[0] = supply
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
let hold_margin_ps = min(margin[0], margin[1])*1e12
print hold_margin_ps
let supply_ua = -isupply*1e6
print supply_ua
.endc

.end
