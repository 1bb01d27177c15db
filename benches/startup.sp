* startup.sp  Bias current and common modes after a supply ramp
.param tclk     = 15.625n
.param ramp     = 1u
.param stop     = 11u

.include ../spice/integrator1.spice
.include ../spice/alfdelta.spice

* ----------------------------------------------------------------------------
* Supply, reference and clock
* ----------------------------------------------------------------------------
Vdd    vdd   0     PWL(0 0 {ramp} {vdd})
Vrefs  vrefs 0     0.6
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

Vip    ip    0     0.6
Vin    in    0     0.6
Rip    ip    inp   50
Rin    in    inn   50

Vt5    t5    0     {vdd}
Vt4    t4    0     0
Vt3    t3    0     0
Vt2    t2    0     0
Vt1    t1    0     0
Vt0    t0    0     0

Xdut   vdd 0 inp inn vref clk t5 t4 t3 t2 t1 t0 dout alfdelta

.save v(xdut.xbias.vfb) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
* The 1 ns step limit is a simulator workaround. After a long step between
* clock edges, the first step at the next rising edge could fail to converge
* and the run stopped (design failures, section 6.3).
.tran {tclk} {stop} 0 1n

.control
run

* Sampled once a clock period, at the rising edge, so the switching glitches drop out
linearize
let iref = v(xdut.xbias.vfb)
let cm1  = (v(xdut.x1p) + v(xdut.x1n)) / 2
let cm2  = (v(xdut.x2p) + v(xdut.x2n)) / 2
meas tran iref_end avg iref from=10u to=11u
meas tran cm1_end  avg cm1  from=10u to=11u
meas tran cm2_end  avg cm2  from=10u to=11u

* Settled when within 1% of the final level for good; the last crossing of that band counts
let iref_out = abs(iref - iref_end) - 0.01 * iref_end
let cm1_out  = abs(cm1 - cm1_end) - 0.01 * cm1_end
let cm2_out  = abs(cm2 - cm2_end) - 0.01 * cm2_end
meas tran iref_settle when iref_out=0 cross=last
meas tran cm1_settle  when cm1_out=0  cross=last
meas tran cm2_settle  when cm2_out=0  cross=last
let latest = iref_settle
if cm1_settle > latest
  let latest = cm1_settle
end
if cm2_settle > latest
  let latest = cm2_settle
end
let settle_us = latest * 1e6
print settle_us
.endc
.end
