* dc_mean.sp  Modulator from its operating point at a DC input
.param vin_frac = 0
.param tclk     = 15.625n
* The loop settles from its operating point within a few tens of cycles. On
* the runs of 384 and 320 cycles of the CI runs of commits 4147735 and
* a6cda02, bits 32 to 288 missed the input by at most 1.56% of full scale at
* the twelve points, as bits 128 to 384 and 64 to 320 did.
.param settle   = 32
.param record   = 256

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

* ----------------------------------------------------------------------------
* Input, ±400 mV differential full scale
* ----------------------------------------------------------------------------
Vip    ip    0     {0.6 + 0.2*vin_frac}
Vin    in    0     {0.6 - 0.2*vin_frac}
Rip    ip    inp   50
Rin    in    inn   50

* Trim held at the middle code
Vt5    t5    0     {vdd}
Vt4    t4    0     0
Vt3    t3    0     0
Vt2    t2    0     0
Vt1    t1    0     0
Vt0    t0    0     0

Xdut   vdd 0 inp inn vref clk t5 t4 t3 t2 t1 t0 dout alfdelta

.save v(dout)
* The 1 ns step limit is a simulator workaround. After a long step between
* clock edges, the first step at the next rising edge could fail to converge
* and the run stopped (design failures, section 6.3).
.tran {tclk} {(settle + record) * tclk} 0 1n

.control
run
linearize v(dout)
wrdata dout.txt v(dout)
.endc
.end
