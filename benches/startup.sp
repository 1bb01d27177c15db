* startup.sp  Bias current and common modes after a supply ramp
.param tclk     = 15.625n
.param ramp     = 1u
.param stop     = 11u

.include ../spice/integrator1.spice
.include ../spice/alfdelta.spice

* ----------------------------------------------------------------------------
* Supply, reference and clock
* ----------------------------------------------------------------------------
* Every source that comes from the chip's own supply ramps with it. The dc
* value of each is the full-supply level, which only the reference operating
* point uses. ngspice notes at the transient that the dc value is used for
* op, yet its initial transient solution starts from the PWL at time zero,
* with vdd at 0 V, as the log shows.
Vdd    vdd   0     dc {vdd} PWL(0 0 {ramp} {vdd})
Vrefs  vrefs 0     dc 0.6   PWL(0 0 {ramp} 0.6)
Rref   vrefs vref  1k
* The clock starts 0.5 us after the supply is up. It is the same 100 ps edged
* square wave written as a repeating PWL, with extra corners on its high level
* from 0.2 ns to 1.6 ns after each rising edge. Each corner is a breakpoint,
* which holds the time step near 20 ps while the master latch regenerates, a
* simulator aid against runs that stopped there (design failures, section
* 6.6).
Vclk   ck    0     PWL(0 0 100p {vdd} 200p {vdd} 400p {vdd} 600p {vdd} 800p {vdd} 1n {vdd}
+                  1.2n {vdd} 1.4n {vdd} 1.6n {vdd} {tclk/2} {vdd} {tclk/2+100p} 0 {tclk} 0) r=0 td={96*tclk}
Rclk   ck    clk   50

Vip    ip    0     dc 0.6   PWL(0 0 {ramp} 0.6)
Vin    in    0     dc 0.6   PWL(0 0 {ramp} 0.6)
Rip    ip    inp   50
Rin    in    inn   50

Vt5    t5    0     dc {vdd} PWL(0 0 {ramp} {vdd})
Vt4    t4    0     0
Vt3    t3    0     0
Vt2    t2    0     0
Vt1    t1    0     0
Vt0    t0    0     0

Xdut   vdd 0 inp inn vref clk t5 t4 t3 t2 t1 t0 dout alfdelta

* ----------------------------------------------------------------------------
* Aids for the reference operating point
* ----------------------------------------------------------------------------
* A clocked loop has no DC point of its own. An operating point of the bare
* circuit holds one decision for good, so both integrators rail
* differentially (x1 at 0.25 V and 1.19 V at tt), which pulls the x1 common
* mode 23 mV low. Shorts hold x1, x2 and the summing nodes at zero
* differential, the loop's mean state at zero input, and carry differential
* current only. With x2 shorted the quantizer's latches can settle at their
* balanced point with dp and dn both low (ss_cold, ss_hot), which turns both
* DAC tails off, so dp and dn are also tied to one valid decision. Every aid
* is opened to 1 Tohm before the transient.
Rshx1  xdut.x1p  xdut.x1n  1
Rshx2  xdut.x2p  xdut.x2n  1
Rshsum xdut.sump xdut.sumn 1
Rdp    xdut.dp   vdd       1
Rdn    xdut.dn   0         1

.save v(vref) v(xdut.vcm1) v(xdut.vcm2)
.save v(xdut.xbias.vfb) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
* The 1 ns step limit is a simulator workaround. After a long step between
* clock edges, the first step at the next rising edge could fail to converge
* and the run stopped (design failures, section 6.3).
.tran {tclk} {stop} 0 1n

.control

* ----------------------------------------------------------------------------
* Bands
* ----------------------------------------------------------------------------
* The reference current copies into every block bias and DAC source, so it is
* held to 1% of its operating point, 6 mV on vfb. The common modes are held to
* 5 mV, under 1% of either level. The operating point must itself be the live
* state: vfb within 2% of vref, and each common mode within 100 mV of the
* level that its CMFB is given (vcm1, vcm2). The CM loops leave up to 25 mV of
* static error there (ss_cold), and a rail lies more than 0.3 V away.
let iref_band   = 0.01
let cm_band     = 5m
let vfb_check   = 0.02
let cm_check    = 100m
* A quantity still outside its band at the end of the run is given 1 ms,
* far past the end, so the row fails.
let unsettled   = 1m

* ----------------------------------------------------------------------------
* Reference operating point at full supply
* ----------------------------------------------------------------------------
op
let vref_op = v(vref)
let iref_op = v(xdut.xbias.vfb)
let cm1_op  = (v(xdut.x1p) + v(xdut.x1n)) / 2
let cm2_op  = (v(xdut.x2p) + v(xdut.x2n)) / 2
let vcm1_op = v(xdut.vcm1)
let vcm2_op = v(xdut.vcm2)
let reference_ok = 1
if abs(iref_op - vref_op) > vfb_check * vref_op
  let reference_ok = 0
end
if abs(cm1_op - vcm1_op) > cm_check
  let reference_ok = 0
end
if abs(cm2_op - vcm2_op) > cm_check
  let reference_ok = 0
end
let iref_op_v = iref_op
let cm1_op_v  = cm1_op
let cm2_op_v  = cm2_op
print iref_op_v cm1_op_v cm2_op_v reference_ok
set iref_ref = "$&iref_op"
set cm1_ref  = "$&cm1_op"
set cm2_ref  = "$&cm2_op"
set live     = "$&reference_ok"
set iref_tol = "$&iref_band"
set cm_tol   = "$&cm_band"
set never    = "$&unsettled"

* ----------------------------------------------------------------------------
* Supply ramp
* ----------------------------------------------------------------------------
alter rshx1  1e12
alter rshx2  1e12
alter rshsum 1e12
alter rdp    1e12
alter rdn    1e12
run

* Sampled once a clock period, at the rising edge, so the switching glitches drop out
linearize
let iref = v(xdut.xbias.vfb)
let cm1  = (v(xdut.x1p) + v(xdut.x1n)) / 2
let cm2  = (v(xdut.x2p) + v(xdut.x2n)) / 2
meas tran iref_end avg iref from=10u to=11u
meas tran cm1_end  avg cm1  from=10u to=11u
meas tran cm2_end  avg cm2  from=10u to=11u
let iref_error_pct = (iref_end - $iref_ref) / $iref_ref * 100
let cm1_error_mv   = (cm1_end - $cm1_ref) * 1e3
let cm2_error_mv   = (cm2_end - $cm2_ref) * 1e3
print iref_error_pct cm1_error_mv cm2_error_mv

* ----------------------------------------------------------------------------
* Last entry into each band
* ----------------------------------------------------------------------------
* Positive where a quantity lies outside its band
let iref_out = abs(iref - $iref_ref) - $iref_tol * $iref_ref
let cm1_out  = abs(cm1 - $cm1_ref) - $cm_tol
let cm2_out  = abs(cm2 - $cm2_ref) - $cm_tol

* Index of the last sample outside each band, -1 if none
let points    = length(time)
let iref_last = -1
let cm1_last  = -1
let cm2_last  = -1
let index = 0
while index < points
  if iref_out[index] > 0
    let iref_last = index
  end
  if cm1_out[index] > 0
    let cm1_last = index
  end
  if cm2_out[index] > 0
    let cm2_last = index
  end
  let index = index + 1
end

* Settled at zero only if inside the band at every sample, never settled if
* outside at the last one, and otherwise at the band edge interpolated
* between the last sample outside and the next
let iref_settle = 0
let cm1_settle  = 0
let cm2_settle  = 0
foreach name iref cm1 cm2
  let last = {$name}_last
  if last >= points - 1
    let {$name}_settle = $never
  end
  if last >= 0 & last < points - 1
    let before = {$name}_out[last]
    let after  = {$name}_out[last + 1]
    let {$name}_settle = time[last] + (time[last + 1] - time[last]) * before / (before - after)
  end
end
if $live = 0
  let iref_settle = $never
  let cm1_settle  = $never
  let cm2_settle  = $never
end

let iref_settle_us = iref_settle * 1e6
let cm1_settle_us  = cm1_settle * 1e6
let cm2_settle_us  = cm2_settle * 1e6
print iref_settle_us cm1_settle_us cm2_settle_us

let settle_us = iref_settle_us
if cm1_settle_us > settle_us
  let settle_us = cm1_settle_us
end
if cm2_settle_us > settle_us
  let settle_us = cm2_settle_us
end
print settle_us
.endc
.end
