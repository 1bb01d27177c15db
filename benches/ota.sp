ota testbench: first integrator in place with its loads
* ----------------------------------------------------------------------------
* ota.sp  OTA gain, loop margins, CM step and headroom in integrator1
* ----------------------------------------------------------------------------

.include ../spice/integrator1.spice
.include ../build/netlist/ota_cmfb_split.spice

* Inductance of the holding elements. The transient lowers it to 0.1 H, because
* ngspice cannot take its first 1 ps time step with 1 TH in the circuit, nor
* with 1 H at tt; from 0.01 H to 0.3 H the step's overshoot at tt moves by
* 0.01 percentage points.
.param hold = 1e12

* ----------------------------------------------------------------------------
* Loads and operating-point servo
* ----------------------------------------------------------------------------

* Each copy of the integrator has its own bias cell, which supplies the DAC1
* tail and CM currents, ib and both common-mode levels, as in the modulator.
*
* The gm-C integrator loads x1p/x1n. Its outputs are held at 0.6 V through
* 1 TH inductors, so an x1 offset cannot rail them and change its input
* capacitance.
*
* The integrator has no DC feedback. A servo through 1 TH inductors sets the
* summing nodes to 0.6 V and x1 to the target differential voltage, and is open
* at every frequency analysed.
.subckt surround aux sump sumn x1p x1n target vref ibota vcm1

* bias cell, with its other outputs at their operating voltages
Xbias aux 0 vref ibota gmbias ibq ibt vcm1 x2cm dactail sump sumn d2t d2p d2n bias
Vibq  ibq       0         0.45
Vibt  ibt       0         0.35
Vd2t  d2t       0         0.5
Vd2p  d2p       0         0.6
Vd2n  d2n       0         0.6

* DAC1 switch, held with dout = 1
Xdac  sump      sumn      gate_high 0 dactail 0 dac_switch
Vhigh gate_high 0         {vdd}

* gm-C integrator
Xgmc  aux 0 x1p x1n x2p x2n x2cm gmbias gmc
Vx2   x2hold    0         0.6
Lx2p  x2p       x2hold    {hold}
Lx2n  x2n       x2hold    {hold}

* servo
Vmid  mid       0         0.6
Ex1   x1diff    0         x1p    x1n    1
Efbp  drivep    mid       target x1diff 0.5
Efbn  driven    mid       x1diff target 0.5
Lfbp  drivep    sump      {hold}
Lfbn  driven    sumn      {hold}
.ends surround

* ----------------------------------------------------------------------------
* Integrator with the common-mode loop broken
* ----------------------------------------------------------------------------

* integrator1_split's network around the ota whose cmfb net is cut between
* the CMFB amplifier (M14 into the M17 diode) and the gates of M5 and M6. The
* four gates on vcm stay whole. A unit test holds this network to the one in
* integrator1.spice.
.subckt integrator1_cm_split vdd vss inp inn sump sumn x1p x1n vcm ib cmfb cmfb_gates
XR1 inp  sump vss rppd     w=1u     l=77.55u m=1 b=0
XR2 inn  sumn vss rppd     w=1u     l=77.55u m=1 b=0
XC1 sump x1n      cap_cmim w=51.6u  l=51.6u  m=1
XC2 sumn x1p      cap_cmim w=51.6u  l=51.6u  m=1
Xamp vdd vss sump sumn x1p x1n vcm ib cmfb cmfb_gates ota_cmfb_split
XC3 sump vss      cparasitic C=10f
XC4 sumn vss      cparasitic C=10f
XC5 x1p  vss      cparasitic C=20f
XC6 x1n  vss      cparasitic C=20f
.ends integrator1_cm_split

* ----------------------------------------------------------------------------
* Supplies, bias and inputs
* ----------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vaux   aux    0 {vdd}
Vtgt   target 0 0
Vrefs  vrefs  0 0.6
Rref   vrefs  vref 1k

Vinp   srcp 0 0.6 ac 0.5
Vinn   srcn 0 0.6 ac 0.5 180
Rsrcpa srcp inpa 50
Rsrcna srcn inna 50
Vin0   src0 0 0.6
Rsrcpb src0 inpb 50
Rsrcnb src0 innb 50
Rsrcpc src0 inpc 50
Rsrcnc src0 innc 50

* ----------------------------------------------------------------------------
* Integrator as used
* ----------------------------------------------------------------------------

Xint  vdd 0 inpa inna sumpa sumna x1pa x1na vcma iba integrator1
Xla   aux sumpa sumna x1pa x1na target vref iba vcma surround

* common-mode step, 5 uA into each output at 50 ns of the transient
Istpp  0 x1pa dc 0 pulse(0 5u 50n 0.1n 0.1n 1 2)
Istpn  0 x1na dc 0 pulse(0 5u 50n 0.1n 0.1n 1 2)

* ----------------------------------------------------------------------------
* Integrator with the loop broken at the ota outputs
* ----------------------------------------------------------------------------

* A separate copy with its own supply, so its probes never touch the copy that
* sets the operating point and the supply current.
Vddb  vddb 0 {vdd}
Xbrk  vddb 0 inpb innb sumpb sumnb x1pb x1nb otap otan vcmb ibb integrator1_split
Xlb   aux sumpb sumnb x1pb x1nb 0 vref ibb vcmb surround

* double-injection probes
Vprp  otap x1pb dc 0 ac 0
Vprn  otan x1nb dc 0 ac 0
Iprp  0 x1pb dc 0 ac 0
Iprn  0 x1nb dc 0 ac 0

* ----------------------------------------------------------------------------
* Integrator with the common-mode loop broken at cmfb
* ----------------------------------------------------------------------------

Vddc  vddc 0 {vdd}
Xcmb  vddc 0 inpc innc sumpc sumnc x1pc x1nc vcmc ibc cmfbd cmfbg integrator1_cm_split
Xlc   aux sumpc sumnc x1pc x1nc 0 vref ibc vcmc surround

* double-injection probes, amplifier side positive
Vpcm  cmfbd cmfbg dc 0 ac 0
Ipcm  0 cmfbg dc 0 ac 0

.control

* ----------------------------------------------------------------------------
* Operating point and headroom
* ----------------------------------------------------------------------------

op
let supply = -1e6*i(vdd)
let outcm  = (v(x1pa)+v(x1na))/2
let first  = min(v(xint.xcore.xamp.firstp), v(xint.xcore.xamp.firstn))
let least  = min(v(xint.xcore.xamp.tail), first - v(xint.xcore.xamp.tail))
set supply_text = "$&supply"
set outcm_text  = "$&outcm"
set least_text  = "$&least"

* x1 at +120 mV and -120 mV per side
alter vtgt dc = 0.24
op
let first = min(v(xint.xcore.xamp.firstp), v(xint.xcore.xamp.firstn))
let high  = min(v(xint.xcore.xamp.tail), first - v(xint.xcore.xamp.tail))
set high_text = "$&high"
alter vtgt dc = -0.24
op
let first = min(v(xint.xcore.xamp.firstp), v(xint.xcore.xamp.firstn))
let low   = min(v(xint.xcore.xamp.tail), first - v(xint.xcore.xamp.tail))
let tail_vds = min(low, min($high_text, $least_text))
set tail_text = "$&tail_vds"
alter vtgt dc = 0

* ----------------------------------------------------------------------------
* Open-loop DC gain
* ----------------------------------------------------------------------------

* C1 and the servo carry almost no current at 1 Hz, so x1 over the summing
* node difference is the amplifier gain itself.
ac dec 10 1 10
let gain = db((v(x1pa)-v(x1na))/(v(sumpa)-v(sumna)))
let dc_gain = gain[0]
set gain_text = "$&dc_gain"
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0

* ----------------------------------------------------------------------------
* Common-mode loop
* ----------------------------------------------------------------------------

* Middlebrook's double injection at the cmfb break, with every other loop
* closed: T = (Tv*Ti - 1)/(Tv + Ti + 2).
alter @vpcm[acmag] = 1
ac dec 40 10k 2g
let tv = -v(cmfbd)/v(cmfbg)
set cm_voltage_plot = $curplot
alter @vpcm[acmag] = 0
alter @ipcm[acmag] = 1
ac dec 40 10k 2g
let ia    = i(vpcm)
let ti    = -ia/(ia+1)
let tv    = {$cm_voltage_plot}.tv
let loop  = (tv*ti-1)/(tv+ti+2)
let mag   = db(loop)
let phase = 180*cph(loop)/pi
let freq  = real(frequency)
let k     = 0
let last  = length(mag) - 2
while (mag[k+1] gt 0) and (k lt last)
  let k = k + 1
end
let crossed = mag[k+1] le 0
let x       = mag[k]/(mag[k]-mag[k+1])
let cross   = phase[k] + x*(phase[k+1]-phase[k])
let cm_fc   = 1e-6*10^(log10(freq[k]) + x*(log10(freq[k+1])-log10(freq[k])))
set cm_fc_text = "$&cm_fc"
alter @ipcm[acmag] = 0

* The phase rises from 0 at low frequency, because the tail's conductance
* feeds the output CM back through C1 and gives the broken loop poles in the
* right half plane. So the margin is the angle between T and -1 at the
* crossover, which alone cannot tell a stable loop from an unstable one. The
* step below decides that.
let wrapped = cross - 360*floor((cross+180)/360)
let cm_pm   = 180 - abs(wrapped)
set cm_pm_text = "$&cm_pm"
set cm_crossed = "$&crossed"

* ----------------------------------------------------------------------------
* Differential loop
* ----------------------------------------------------------------------------

* Middlebrook's double injection at the ota outputs, driven differentially.
alter @vprp[acmag]   = 1
alter @vprn[acmag]   = 1
alter @vprn[acphase] = 180
ac dec 40 10k 2g
let tv = -v(otap)/v(x1pb)
set voltage_plot = $curplot
alter @vprp[acmag]   = 0
alter @vprn[acmag]   = 0
alter @iprp[acmag]   = 1
alter @iprn[acmag]   = 1
alter @iprn[acphase] = 180
ac dec 40 10k 2g
let ia    = i(vprp)
let ti    = -ia/(ia+1)
let tv    = {$voltage_plot}.tv
let loop  = (tv*ti-1)/(tv+ti+2)
let mag   = db(loop)
let phase = 180*cph(loop)/pi
let freq  = real(frequency)
let k     = 0
let last  = length(mag) - 2
while (mag[k+1] gt 0) and (k lt last)
  let k = k + 1
end
let x     = mag[k]/(mag[k]-mag[k+1])
let cross = phase[k] + x*(phase[k+1]-phase[k])
let pm    = 180 + cross - 360*floor((phase[0]+180)/360)
let gbw   = 1e-6*10^(log10(freq[k]) + x*(log10(freq[k+1])-log10(freq[k])))
set pm_text  = "$&pm"
set gbw_text = "$&gbw"

* ----------------------------------------------------------------------------
* Common-mode step
* ----------------------------------------------------------------------------

* A CM current step into both outputs of the closed copy. The output CM jumps
* on the node capacitance, the loop pulls it back, and a loop of low margin
* rings. Overshoot is the swing past the final value after the peak, over the
* peak, which for a second-order loop equals the overshoot of a plain step.
alterparam hold = 0.1
reset
tran 0.1n 1u 0 0.2n
let stepcm    = (v(x1pa)+v(x1na))/2
let after     = time ge 50n
let late      = time ge 900n
let final     = mean(stepcm*late)/mean(late)
let peak      = vecmax(stepcm*after)
let peak_at   = vecmax(time*(stepcm ge peak))
let trough    = vecmin(stepcm + 10*(time lt peak_at))
let swing     = peak - final
let overshoot = 100*(final - trough)/swing
if overshoot lt 0
  let overshoot = 0
end
let band      = abs(stepcm - final)/swing
let tail_band = band[length(band)-1]
let settle    = 1e9*(vecmax(time*(band gt 0.05)) - 50n)
set overshoot_text = "$&overshoot"
set settle_text    = "$&settle"

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

echo "dc_gain_db = $gain_text"
echo "pm_deg = $pm_text"
echo "gbw_mhz = $gbw_text"
* A CM margin is printed only for a loop that crosses 0 dB and whose step
* ends inside 5% of its peak.
if ($cm_crossed) and (tail_band lt 0.05)
  echo "cm_pm_deg = $cm_pm_text"
else
  echo "cm_pm_deg = nan"
end
echo "cm_crossover_mhz = $cm_fc_text"
echo "cm_step_overshoot_pct = $overshoot_text"
echo "cm_step_settle_ns = $settle_text"
echo "tail_vds_min_v = $tail_text"
echo "supply_ua = $supply_text"
echo "out_cm_v = $outcm_text"
.endc

.end
