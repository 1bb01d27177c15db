blocks step testbench: first integrator after both DAC edges
* ----------------------------------------------------------------------------
* step.sp  First integrator after a falling and a rising DAC edge
* ----------------------------------------------------------------------------

.param servo  = 1000
.param fservo = 1e-9

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include probed.spice

* ----------------------------------------------------------------------------
* Supply, reference and clock
* ----------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vrefs  vrefs 0     0.6
Rref   vrefs vref  1k
Vclk   clk   0     0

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

* ----------------------------------------------------------------------------
* DAC step and trim code
* ----------------------------------------------------------------------------
* dp falls and dn rises together over 100 ps, 2 ns into the run, and both
* return 7 ns later, once the first edge's transient has died out
Vdp    xdut.dp 0   pwl(0 {vdd} 2n {vdd} 2.1n 0 9n 0 9.1n {vdd})
Vdn    xdut.dn 0   pwl(0 0 2n 0 2.1n {vdd} 9n {vdd} 9.1n 0)

Vt5    t5    0     {vdd}
Vt4    t4    0     0
Vt3    t3    0     0
Vt2    t2    0     0
Vt1    t1    0     0
Vt0    t0    0     0

Xdut   vdd 0 inp inn vref clk t5 t4 t3 t2 t1 t0 dout alfdelta

* x2 held at its common mode, so the quantizer input stays put
Bx2p   xdut.x2p 0  V = v(xdut.vcm2)
Bx2n   xdut.x2n 0  V = v(xdut.vcm2)

.control
set num_threads=1
save xdut.sump xdut.sumn xdut.x1p xdut.x1n v.xdut.vd1p#branch
tran 10p 16n 0 20p
wrdata step.txt v(xdut.sump)-v(xdut.sumn) v(xdut.x1p)-v(xdut.x1n) i(v.xdut.vd1p)
.endc
.end
