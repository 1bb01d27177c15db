blocks step testbench: first integrator after the quantizer's own DAC edges
* ----------------------------------------------------------------------------
* step.sp  First integrator after a falling and a rising DAC edge
* ----------------------------------------------------------------------------
* The quantizer decides on x2 held at -100 mV and then +100 mV, and drives
* both DACs from the top cell's own bias, so DAC1's current reaches the
* summing node as it does in the loop: its timing after the falling clock
* edge and the first integrator's response to it are read from one run.

.param servo  = 1000
.param fservo = 1e-9
* The clock stays high 2.5 ns instead of half a period. At 100 mV the
* master has long decided by then, and a copy with the full half period
* gave the same DAC1 timing within 0.3 ps at tt.
.param high   = 2.5n

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include probed.spice

* The SR latch behind the master starts on +1, so the operating point
* holds DAC1 at +1 and the first decision flips it.
.ic v(xdut.xquant.q)={vdd} v(xdut.xquant.qb)=0

* ----------------------------------------------------------------------------
* Supply, reference and clock
* ----------------------------------------------------------------------------
* Rising edges at 0.5 ns and 8 ns, so the DAC edges come about 3.3 ns and
* 10.8 ns into the run, each 7 ns before the next or the end.
Vdd    vdd   0     {vdd}
Vrefs  vrefs 0     0.6
Rref   vrefs vref  1k
Vck    ck    0     pwl(0 0 0.5n 0 0.6n {vdd} {0.5n+high} {vdd} {0.6n+high} 0
+                      8n 0 8.1n {vdd} {8n+high} {vdd} {8.1n+high} 0)
Rclk   ck    clk   50

* ----------------------------------------------------------------------------
* Input and servo
* ----------------------------------------------------------------------------
* The servo of the front-end testbench balances DAC1 at +1 before the step.
* Its pole holds the input still through the transient.
Vtgt   tgt   0     0
Bsrv   0     srv   I = {servo}*(v(tgt) - v(xdut.x1p) + v(xdut.x1n))
Rsrv   srv   0     1 noisy=0
Csrv   srv   0     {1/(6.283185307*fservo)}
Bip    inp   0     V = 0.6 + 0.5*(0.4 + v(srv))
Bin    inn   0     V = 0.6 - 0.5*(0.4 + v(srv))

Vt5    t5    0     {vdd}
Vt4    t4    0     0
Vt3    t3    0     0
Vt2    t2    0     0
Vt1    t1    0     0
Vt0    t0    0     0

Xdut   vdd 0 inp inn vref clk t5 t4 t3 t2 t1 t0 dout alfdelta

* ----------------------------------------------------------------------------
* Quantizer input
* ----------------------------------------------------------------------------
* x2 is held about its common mode, at -100 mV for the first decision and
* +100 mV for the second, the largest inputs of the delay curve.
Vx2d   x2d   0     pwl(0 -0.1 4n -0.1 4.1n 0.1)
Bx2p   xdut.x2p 0  V = v(xdut.vcm2) + 0.5*v(x2d)
Bx2n   xdut.x2n 0  V = v(xdut.vcm2) - 0.5*v(x2d)

.control
set num_threads=1
save xdut.sump xdut.sumn xdut.x1p xdut.x1n v.xdut.vd1p#branch v.xdut.vd1n#branch clk vdd
tran 10p 18.5n 0 20p
wrdata step.txt v(xdut.sump)-v(xdut.sumn) v(xdut.x1p)-v(xdut.x1n) i(v.xdut.vd1p)-i(v.xdut.vd1n) v(clk)/v(vdd)
.endc
.end
