alfdelta DAC switch testbench
* ----------------------------------------------------------------------------
* dac_switch.sp  Tail dip while the switch gates cross
* ----------------------------------------------------------------------------

.param per   = 15.625n
.param tedge = 2n
.param rise  = 100p
.param fall  = 400p

* ----------------------------------------------------------------------------
* Gate drive and tail
* ----------------------------------------------------------------------------

* The quantizer's drivers pull up hard and down weakly, so the gates are driven
* with a 100 ps rise and a 400 ps fall and cross at 0.8 of the supply.
Vdd   vdd 0   {vdd}
Vgp   gps 0   PULSE(0 {vdd} {tedge} {rise} {fall} {per/2 - rise} {per})
Vgn   gns 0   PULSE({vdd} 0 {tedge} {fall} {rise} {per/2 - fall} {per})
Rgp   gps gp  50
Rgn   gns gn  50

* DAC1 tail, 2 x I1
Itail tail 0  19.84u

* ----------------------------------------------------------------------------
* Switch into the first integrator's virtual ground
* ----------------------------------------------------------------------------

Xd    dp dn gp gn tail 0 dac_switch
Vamp  vg dp   0
Vamn  vg dn   0
Vvg   vg 0    0.6
Csp   dp 0    25f
Csn   dn 0    25f

.save v(tail) v(gp) v(gn) i(vamp)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
let per = 15.625e-9
tran 5p 36n 0 10p

* Steady tail before each crossing, and the lowest tail within 1 ns after it
let dips = vector(2)
let lows = vector(2)
let index = 0
while index < 2
  let edge   = 2e-9 + per + index*per/2
  let before = edge - 0.2e-9
  let after  = edge + 1e-9
  meas tran steady find v(tail) at=$&before > /dev/null
  meas tran lowest min v(tail) from=$&edge to=$&after > /dev/null
  let dips[$&index] = steady - lowest
  let lows[$&index] = lowest
  let index = index + 1
end

let tail_dip_mv = vecmax(dips)*1e3
print tail_dip_mv
let tail_min_v = vecmin(lows)
print tail_min_v
.endc

.end
