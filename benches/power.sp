* power.sp  Supply power while converting
.param tclk     = 15.625n
.param settle   = 128
.param window   = 128

.include ../spice/integrator1.spice
.include ../spice/alfdelta.spice

* ----------------------------------------------------------------------------
* Supply, reference and clock
* ----------------------------------------------------------------------------
* The run starts from the operating point at full supply, which saves the
* ramp's cycles. Power-up is the startup bench's.
Vdd    vdd   0     {vdd}
Vrefs  vrefs 0     0.6
Rref   vrefs vref  1k
* The clock is the same 100 ps edged square wave written as a repeating PWL,
* with extra corners on its high level from 0.2 ns to 1.6 ns after each rising
* edge. Each corner is a breakpoint, which holds the time step near 20 ps while
* the master latch regenerates, a simulator aid against runs that stopped
* there (design failures, section 6.6).
Vclk   ck    0     PWL(0 0 100p {vdd} 200p {vdd} 400p {vdd} 600p {vdd} 800p {vdd} 1n {vdd}
+                  1.2n {vdd} 1.4n {vdd} 1.6n {vdd} {tclk/2} {vdd} {tclk/2+100p} 0 {tclk} 0) r=0
Rclk   ck    clk   50

* A quarter of full scale keeps the bitstream busy
Vip    ip    0     0.65
Vin    in    0     0.55
Rip    ip    inp   50
Rin    in    inn   50

Vt5    t5    0     {vdd}
Vt4    t4    0     0
Vt3    t3    0     0
Vt2    t2    0     0
Vt1    t1    0     0
Vt0    t0    0     0

Xdut   vdd 0 inp inn vref clk t5 t4 t3 t2 t1 t0 dout alfdelta

.save v(vdd) i(vdd)
* The 1 ns step limit is a simulator workaround. After a long step between
* clock edges, the first step at the next rising edge could fail to converge
* and the run stopped (design failures, section 6.3).
.tran {tclk} {(settle + window) * tclk} 0 1n
.meas tran supply_ua avg par('-i(vdd)*1e6') from={settle*tclk} to={(settle + window)*tclk}
.meas tran power_mw  avg par('-i(vdd)*v(vdd)*1e3') from={settle*tclk} to={(settle + window)*tclk}
.end
