* sine.sp  Modulator converting a -6 dBFS tone from its operating point
.param tone_bin = 3
.param tclk     = 15.625n
.param settle   = 128
.param record   = 2048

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
Vclk   ck    0     PULSE(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
Rclk   ck    clk   50

* ----------------------------------------------------------------------------
* Input, -6 dBFS on a coherent bin near 100 kHz
* ----------------------------------------------------------------------------
Vip    ip    0     SIN(0.6  0.1 {tone_bin / (record * tclk)})
Vin    in    0     SIN(0.6 -0.1 {tone_bin / (record * tclk)})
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
* A relative tolerance of 5e-4 keeps the SNDR within 1 dB of a run at 1e-4
* (67.75 dB against 67.17 dB, 65.86 dB at 1e-3) at 1.3 times the time points
* of 1e-3. The record runs at tt alone, and keeps the plain clock to stay
* inside the CI time (design failures, section 6.6).
.option reltol=5e-4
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
