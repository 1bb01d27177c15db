calibration testbench: front end at DC, DAC1 held, trim swept
* ----------------------------------------------------------------------------
* calibration.sp  Untrimmed offset and trim steps of the front end, DC
* ----------------------------------------------------------------------------

* inserted is an input offset in series with inp, for checking the method. It
* precedes the header, whose corner parameters then override it.
.param servo    = 100
.param inserted = 0

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/alfdelta.spice

* The whole top cell is instantiated, in the order of the modulator benches,
* although only the front end takes part. ngspice draws the mismatch of each
* device in netlist order, so a transient of the same seed then holds exactly
* the same devices.

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vrefs  vrefs 0     0.6
Rref   vrefs vref  1k
Vclk   clk   0     0

* ----------------------------------------------------------------------------
* Input servo
* ----------------------------------------------------------------------------
* The bench closes the loop at DC. It steers the differential input (vd) until
* x1 differential is zero, which keeps the OTA linear with C1 open. The target
* is the input that balances DAC1 alone, so the residue on x1 stays near
* offset / servo.
Bservo vd    0     V = 0.4*v(state) - {servo}*(v(xdut.x1p) - v(xdut.x1n))
Bip    ip    0     V = 0.6 + 0.5*v(vd) + {inserted}
Bin    in    0     V = 0.6 - 0.5*v(vd)
Rip    ip    inp   50
Rin    in    inn   50

* ----------------------------------------------------------------------------
* DAC1 state
* ----------------------------------------------------------------------------
* The quantizer's DAC drive is overridden, which opens the loop after the
* first integrator. DAC2 follows but only loads x2.
Vstate state 0     1
Bdp    xdut.dp 0   V = {vdd}*(v(state) > 0)
Bdn    xdut.dn 0   V = {vdd}*(v(state) < 0)

* ----------------------------------------------------------------------------
* Trim code
* ----------------------------------------------------------------------------
* The sweep index is the code. At rest it is 32, the middle code (t5 high).
.func binary(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

Vcode  code  0     32
Bt5    t5    0     V = {vdd}*binary(floor(v(code) + 0.5), 32)
Bt4    t4    0     V = {vdd}*binary(floor(v(code) + 0.5), 16)
Bt3    t3    0     V = {vdd}*binary(floor(v(code) + 0.5), 8)
Bt2    t2    0     V = {vdd}*binary(floor(v(code) + 0.5), 4)
Bt1    t1    0     V = {vdd}*binary(floor(v(code) + 0.5), 2)
Bt0    t0    0     V = {vdd}*binary(floor(v(code) + 0.5), 1)

Xdut   vdd 0 inp inn vref clk t5 t4 t3 t2 t1 t0 dout alfdelta

* The trim DAC's bit inverters are overridden with their own DC levels. Through
* the inverter's gain, a falling bit otherwise throws the other switch far
* enough that each such step of the sweep fell back to gmin stepping, some 800
* iterations, at most mismatch samples.
Bb5    xdut.xtrim.b5 0 V = {vdd} - v(t5)
Bb4    xdut.xtrim.b4 0 V = {vdd} - v(t4)
Bb3    xdut.xtrim.b3 0 V = {vdd} - v(t3)
Bb2    xdut.xtrim.b2 0 V = {vdd} - v(t2)
Bb1    xdut.xtrim.b1 0 V = {vdd} - v(t1)
Bb0    xdut.xtrim.b0 0 V = {vdd} - v(t0)

.control
* ----------------------------------------------------------------------------
* All codes with DAC1 at +1
* ----------------------------------------------------------------------------
dc vcode 0 63 1
let x1 = v(xdut.x1p) - v(xdut.x1n)
wrdata codes.txt v(vd) x1
destroy all

* ----------------------------------------------------------------------------
* Middle code with DAC1 at -1
* ----------------------------------------------------------------------------
alter vstate dc = -1
op
let x1 = v(xdut.x1p) - v(xdut.x1n)
wrdata low.txt v(vd) x1
.endc
.end
