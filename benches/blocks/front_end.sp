blocks front end testbench: integrators, DAC currents and noise in place
* ----------------------------------------------------------------------------
* front_end.sp  Model parameters of both integrators, DC, AC and noise
* ----------------------------------------------------------------------------

.param servo  = 1000
.param fservo = 1e-9

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include probed.spice

* KLU breaks .noise
.option sparse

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
* The servo steers the differential input until x1 differential equals the
* target, with C1 open at DC. Its pole at fservo leaves it open at every
* frequency of the AC and noise runs. The DAC state is fed forward, so the
* servo corrects only a few millivolts.
Vu     u     0     dc 0 ac 1
Vtgt   tgt   0     0
Vff    ff    0     1
Bsrv   0     srv   I = {servo}*(v(tgt) - v(xdut.x1p) + v(xdut.x1n))
Rsrv   srv   0     1 noisy=0
Csrv   srv   0     {1/(6.283185307*fservo)}
Bip    inp   0     V = 0.6 + 0.5*(v(u) + 0.4*v(ff) + v(srv))
Bin    inn   0     V = 0.6 - 0.5*(v(u) + 0.4*v(ff) + v(srv))

* ----------------------------------------------------------------------------
* DAC state and trim code
* ----------------------------------------------------------------------------
* The quantizer's DAC drive is overridden, which opens the loop after the
* first integrator. DAC2 follows but only drives the held x2.
Vdpon  dpon  0     1
Vdnon  dnon  0     0
Bdp    xdut.dp 0   V = {vdd}*v(dpon)
Bdn    xdut.dn 0   V = {vdd}*v(dnon)

Vt5    t5    0     {vdd}
Vt4    t4    0     0
Vt3    t3    0     0
Vt2    t2    0     0
Vt1    t1    0     0
Vt0    t0    0     0

Xdut   vdd 0 inp inn vref clk t5 t4 t3 t2 t1 t0 dout alfdelta

* ----------------------------------------------------------------------------
* x2 held at its common mode
* ----------------------------------------------------------------------------
* x2d sets x2 differential for the leak. Iinj drives the C2 branch alone,
* because x2p is held. For the last AC run the holding inductors are made
* open, and Ix2p and Ix2n drive x2 differentially to find its node
* capacitance.
Vx2d   x2d   0     0
Bx2p   hx2p  0     V = v(xdut.vcm2) + 0.5*v(x2d)
Bx2n   hx2n  0     V = v(xdut.vcm2) - 0.5*v(x2d)
Lx2p   hx2p  xdut.x2p 1p
Lx2n   hx2n  xdut.x2n 1p
Iinj   0     xdut.xgmc.capp dc 0 ac 1
Ix2p   0     xdut.x2p dc 0 ac 0
Ix2n   0     xdut.x2n dc 0 ac 0

* noiseless copy of the DAC1 switch current into sump
Btail  tail  0     V = i(v.xdut.vd1p)

* The DAC1 tail gate line, which carries the reference noise, is grounded
* at AC by this capacitor for the last noise run only. 1 aF is nothing
* beside the line's own filter capacitor.
Cngf   xdut.xbias.ngf 0 1e-18

.control
set num_threads=1

* ----------------------------------------------------------------------------
* DAC states
* ----------------------------------------------------------------------------
op
wrdata high.txt v(inp)-v(xdut.sump) i(v.xdut.xint1.xcore.vrp) i(v.xdut.vd1p)+i(v.xdut.vm1p) i(v.xdut.vd2p)+i(v.xdut.vm2p) v(xdut.x1p)-v(xdut.x1n)
destroy all

alter vdpon dc = 0
alter vdnon dc = 1
alter vff dc = -1
op
wrdata low.txt v(inp)-v(xdut.sump) i(v.xdut.xint1.xcore.vrp) i(v.xdut.vd1p)+i(v.xdut.vm1p) i(v.xdut.vd2p)+i(v.xdut.vm2p) v(xdut.x1p)-v(xdut.x1n)
destroy all

* ----------------------------------------------------------------------------
* Noise, DAC at +1
* ----------------------------------------------------------------------------
alter vdpon dc = 1
alter vdnon dc = 0
alter vff dc = 1
noise v(xdut.x1p, xdut.x1n) vu dec 10 1k 500k 1
print all > noise.txt
destroy all

* The DAC1 tail current alone, through a 1 ohm transresistance
noise v(tail) vu dec 10 1k 500k
print onoise_total > tail.txt
destroy all

alter cngf 1
noise v(xdut.x1p, xdut.x1n) vu dec 10 1k 500k
print inoise_total > quiet.txt
destroy all

* The same below 20 kHz, where the calibration decides
noise v(xdut.x1p, xdut.x1n) vu dec 10 1k 20k
print inoise_total > quiet_low.txt
destroy all
alter cngf 1e-18

* ----------------------------------------------------------------------------
* gm-C current against x1, and leak at x2
* ----------------------------------------------------------------------------
dc vtgt -0.2 0.2 0.01
let x1cm = (v(xdut.x1p) + v(xdut.x1n))/2 - v(xdut.vcm1)
wrdata gm.txt v(xdut.x1p)-v(xdut.x1n) i(v.xdut.vgp) i(v.xdut.vgn) x1cm
destroy all

dc vx2d -0.05 0.05 0.05
* the holding sources' currents, as they were read before the inductors
let heldp = -i(lx2p)
let heldn = -i(lx2n)
wrdata leak.txt heldp heldn
destroy all

* ----------------------------------------------------------------------------
* Small signal
* ----------------------------------------------------------------------------
ac dec 10 10 1g
let vs   = v(xdut.sump) - v(xdut.sumn)
let x1   = v(xdut.x1p) - v(xdut.x1n)
let ic1  = i(v.xdut.xint1.xcore.vcp)
let vc1  = v(xdut.x1n) - v(xdut.sump)
let rest = ic1 + i(v.xdut.xint1.xcore.vrp) - i(v.xdut.xint1.xcore.vcn) - i(v.xdut.xint1.xcore.vrn)
let cap  = v(xdut.xgmc.capp)
wrdata ac.txt real(x1) imag(x1) real(vs) imag(vs) real(ic1) imag(ic1) real(vc1) imag(vc1) real(rest) imag(rest) real(cap) imag(cap)
destroy all

* x2 free at AC
alter lx2p = 1e9
alter lx2n = 1e9
alter iinj acmag = 0
alter ix2p acmag = 1
alter ix2n acmag = -1
ac dec 10 100k 1g
let node = (v(xdut.x2p) - v(xdut.x2n))/2
wrdata x2node.txt real(node) imag(node)
.endc
.end
