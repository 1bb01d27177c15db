blocks step testbench: summing nodes after a DAC1 step
* ----------------------------------------------------------------------------
* step.sp  Summing-node excursion after a 100 ps DAC1 edge
* ----------------------------------------------------------------------------

.param servo  = 1000
.param fservo = 1e-9

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/alfdelta.spice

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
* dp falls and dn rises together over 100 ps, 2 ns into the run
Vdp    xdut.dp 0   pwl(0 {vdd} 2n {vdd} 2.1n 0)
Vdn    xdut.dn 0   pwl(0 0 2n 0 2.1n {vdd})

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
save xdut.sump xdut.sumn
tran 10p 18n 0 10p
wrdata step.txt v(xdut.sump)-v(xdut.sumn)
.endc
.end
