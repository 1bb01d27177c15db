gmc testbench: gm2, gain, headroom and CMFB stability
* ----------------------------------------------------------------------------
* gmc.sp  Second integrator in place with its loads
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies, reference and clock
* ----------------------------------------------------------------------------

vload     vdd_load  0         {vdd}
vref      vref_src  0         0.6
vspare    spare     0         0.6
vclk      clk_src   0         0

* ----------------------------------------------------------------------------
* Integrator with free outputs
* ----------------------------------------------------------------------------

vsupply   vdd_dut   0         {vdd}

rref      vref_src  vref      1k
xbias     vdd_load 0 vref spare ib ib_quant spare vcm_x1 vcm spare spare spare dtail x2p x2n bias

vinp      inp_src   servop    0     ac  0.5
vinn      inn_src   servon    0     ac -0.5
rinp      inp_src   x1p       50
rinn      inn_src   x1n       50

xdut      vdd_dut 0 x1p x1n x2p x2n vcm ib gmc

* Quantizer with its clock held low
rclk      clk_src   clk       50
xquant    vdd_load 0 x2p x2n clk ib_quant dp dn dout quantizer

* DAC2 with dout = 1
xdac      x2p x2n vdd_load 0 dtail 0 dac_switch

* x2 servo
* DAC2 draws its whole tail current from x2p while the bias cell's CM sources
* feed both sides, so the open-loop outputs would rail. The servo sets the x1
* difference that holds x2 centred, as the modulator's loop does, and its 1 TH
* filter keeps it out of every AC analysis. Its gain of 100 leaves x2 about
* 1 mV off centre, because a gain of 1000 lost the operating point at ff_cold.
* The tanh keeps x1 within 0.5 V to 1.0 V when the stage cannot hold x2.
vx1mid    x1mid     0         0.75
ex2diff   x2sense   0         x2p       x2n       1
lservo    x2sense   x2slow    1e12
rservo    x2slow    0         1
bservop   servop    x1mid     v = -0.25*tanh(200*v(x2slow))
bservon   servon    x1mid     v =  0.25*tanh(200*v(x2slow))

* CMFB loop probe in series with R4
* ngspice cannot split a net inside the cell, so the series source is placed
* as its Norton equivalent. A current across R4 acts as a source of that
* current times r4 between R4 and cmfb, with r4 read from the device. A copy
* of the cell with R4 split and a literal source gave the same margin within
* 0.001 degree.
iseries   xdut.cm_sense  xdut.cmfb  dc 0  ac 0
iprobe    0              xdut.cmfb  dc 0  ac 0

* ----------------------------------------------------------------------------
* Integrator with held outputs
* ----------------------------------------------------------------------------

vsupply2  vdd_held  0         {vdd}

rref2     vref_src  vref2     1k
xbias2    vdd_load 0 vref2 spare ib2 ib_quant2 spare vcm_y1 vcm2 spare spare spare dtail2 y2p y2n bias

vdiff     diff      0         0
vx1cm     x1cm      0         0.75
einp      inp2_src  x1cm      diff  0   0.5
einn      inn2_src  x1cm      diff  0  -0.5
rinp2     inp2_src  y1p       50
rinn2     inn2_src  y1n       50

xheld     vdd_held 0 y1p y1n y2p y2n vcm2 ib2 gmc

xquant2   vdd_load 0 y2p y2n clk ib_quant2 dp2 dn2 dout2 quantizer
xdac2     y2p y2n vdd_load 0 dtail2 0 dac_switch

vholdp    y2p       0         0.6
vholdn    y2n       0         0.6

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
* Every printed name = value line counts as a figure, so meas results that
* only feed later lines are sent to /dev/null.

* Operating point
op
let supply_ua = -i(vsupply)*1e6
let out_cm_v = (v(x2p)+v(x2n))/2
print supply_ua out_cm_v

* R4 as the solver sees it
* The model's r_ac reads 12% under the resistance of the AC solution, so r_dc
* is taken, which matches it within 1e-4. A renamed R4 voids the run.
let r4_op = @n.xdut.xr4.nr1[r_dc]
set r4 = "$&r4_op"

* x2 hold
* Past 10 mV of x2 difference the servo is saturated and x2 has run to a rail,
* so the CM margin of that state is not reported and its row fails.
let x2_offset = abs(v(x2p)-v(x2n))
set x2_offset = "$&x2_offset"

* Differential gain
ac dec 20 1 1g
let x2diff = v(x2p)-v(x2n)
meas ac gain_low find vdb(x2diff) at=1 > /dev/null
let dc_gain_db = gain_low
print dc_gain_db

* CMFB loop gain by double injection
* The break lies between R4 and cmfb. Its return side is the far end of the
* series source, at v(cmfb) less r4 times the injected current, and the
* current through the break is the current in R4.
alter @vinp[acmag]=0
alter @vinn[acmag]=0
alter @iseries[acmag]=1
ac dec 50 1k 1g
let loop_v = ($r4 - v(xdut.cmfb))/v(xdut.cmfb)
set voltage_plot = $curplot
alter @iseries[acmag]=0
alter @iprobe[acmag]=1
ac dec 50 1k 1g
let break_i = (v(xdut.cmfb) - v(xdut.cm_sense))/$r4
let loop_i = break_i/(1-break_i)
let loop = ({$voltage_plot}.loop_v*loop_i - 1)/({$voltage_plot}.loop_v + loop_i + 2)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac cm_crossing when loop_db=0 fall=1 > /dev/null
meas ac cm_phase find loop_phase at=cm_crossing > /dev/null
let cm_pm_deg = 180 + cm_phase
if $x2_offset < 0.01
  print cm_pm_deg
else
  echo "x2 not held, $x2_offset V apart, no CM margin"
end

* gm2 against x1, outputs at 0.6 V
* Points 6, 30 and 54 of the sweep are -240, 0 and +240 mV.
dc vdiff -0.3 0.3 0.01
let gm = deriv(i(vholdp) - i(vholdn))
let gm_us = gm[30]*1e6
let gm_ratio = min(gm[6], gm[54])/gm[30]
let tail_vds_min_v = min(vecmin(v(xheld.tailp)[6,54]), vecmin(v(xheld.tailn)[6,54]))
print gm_us gm_ratio tail_vds_min_v

* Pair headroom, x2 at 0.6 V +-150 mV
alter vholdp dc=0.75
alter vholdn dc=0.45
dc vdiff -0.24 0.24 0.01
let vds_up = min(vecmin(v(xheld.foldn)-v(xheld.tailp)), vecmin(v(xheld.foldp)-v(xheld.tailn)))
set vds_first = "$&vds_up"
alter vholdp dc=0.45
alter vholdn dc=0.75
dc vdiff -0.24 0.24 0.01
let vds_down = min(vecmin(v(xheld.foldn)-v(xheld.tailp)), vecmin(v(xheld.foldp)-v(xheld.tailn)))
let pair_vds_min_v = min($vds_first, vds_down)
print pair_vds_min_v
.endc

.end
