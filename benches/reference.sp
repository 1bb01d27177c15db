* reference.sp  Reference loop, bias currents and levels
* ----------------------------------------------------------------------------
* Supplies and loads
* ----------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vrefs  vrefs 0     dc 0.6 ac 1
Rref   vrefs vref  1k
Xbias  vdd 0 vref ib_ota ib_gmc ib_quant ib_trim vcm1 vcm2
+      d1tail d1cmp d1cmn d2tail d2cmp d2cmn bias

* Block inputs stand as ammeters at their operating voltages
Vota   ib_ota   0  0.45
Vgmc   ib_gmc   0  0.45
Vqnt   ib_quant 0  0.45
Vtrm   ib_trim  0  0.35
Vt1    vs1  d1tail 0
Vs1    vs1  0   0.58
Vc1p   d1cmp 0  0.6
Vc1n   d1cmn 0  0.6
Vt2    vs2  d2tail 0
Vs2    vs2  0   0.5
Vc2p   d2cmp 0  0.6
Vc2n   d2cmn 0  0.6

* ----------------------------------------------------------------------------
* DAC1 tail at its modulator operating point
* ----------------------------------------------------------------------------
* Vs1 holds d1tail at a fixed 0.58 V, while in the modulator the DAC switch
* that dout turns on sets it, 0.45 V to 0.59 V over the corners. This copy
* drives the real switch pair as the modulator does with dout at 1 (gate at
* the supply, drains and CM sources at the summing nodes' 0.6 V), so its tail
* finds its own voltage. It has its own supply to keep supply_ua that of one
* cell.
Vddl   vddl  0     {vdd}
Xloop  vddl 0 vref lota lgmc lqnt ltrm lcm1 lcm2
+      ltail lsump lsumn ld2t ld2p ld2n bias
Vlota  lota  0  0.45
Vlgmc  lgmc  0  0.45
Vlqnt  lqnt  0  0.45
Vltrm  ltrm  0  0.35
Vld2t  ld2t  0  0.5
Vld2p  ld2p  0  0.6
Vld2n  ld2n  0  0.6
Xdac   lsump lsumn lhigh 0 lswitch 0 dac_switch
Vlt1   lswitch ltail 0
Vhigh  lhigh 0     {vdd}
Vsump  lsump 0     0.6
Vsumn  lsumn 0     0.6

* ----------------------------------------------------------------------------
* Start-up copies: a 1 ms supply ramp, and a start from pg at the supply
* ----------------------------------------------------------------------------
Vdds   vdds  0     PWL(0 0 1m {vdd})
Xslow  vdds 0 vref sa1 sa2 sa3 sa4 sa5 sa6 sd1 sslow sd3 sd4 sd5 sd6 bias
Vslow  sslow 0     0.6
Vddz   vddz  0     {vdd}
Xzero  vddz 0 vref za1 za2 za3 za4 za5 za6 zd1 zzero zd3 zd4 zd5 zd6 bias
Vzero  zzero 0     0.6
.ic v(xzero.pg)={vdd}

* One R_u unit measures the sheet resistance at the corner
Vru    ru  0  0.6
Xru    ru  0  0 rppd w=1e-6 l=77.55e-6 m=1 b=0

.control
op
let ib_ota_ua  = i(vota) * 1e6
let dac1_tail_ua = i(vt1) * 1e6
let ru = 0.6 / -i(vru)
let fullscale_mv = i(vt1) * ru * 1e3
let dac1_cm_ua = i(vc1p) * 1e6
let dac2_tail_ua = i(vt2) * 1e6
let dac2_cm_ua = i(vc2p) * 1e6
let trim_ua = i(vtrm) * 1e6
let vcm1_v = v(vcm1)
let vcm2_v = v(vcm2)
let pg = v(xbias.pg)
let pass_vsd_v = v(vdd) - v(xbias.pm)
set main_cm = "$&dac1_cm_ua"
print fullscale_mv ib_ota_ua dac1_tail_ua dac1_cm_ua dac2_tail_ua dac2_cm_ua trim_ua vcm1_v vcm2_v pg pass_vsd_v
let supply_ua = -i(vdd) * 1e6
print supply_ua
let fullscale_loop_mv = i(vlt1) * ru * 1e3
let dac1_tail_loop_ua = i(vlt1) * 1e6
let d1tail_loop_v     = v(ltail)
print fullscale_loop_mv dac1_tail_loop_ua d1tail_loop_v
ac dec 40 1k 1g
let h = v(xbias.vfb) / v(vref)
let loop = h / (1 - h)
let lmag = db(loop)
let lph = 180 / pi * cph(loop)
meas ac ugf when lmag = 0
meas ac phase_at find lph when lmag = 0
let pm_deg = 180 + phase_at
print pm_deg

tran 0.1u 1.1m
let islow = i(vslow) * 1e6
let izero = i(vzero) * 1e6
meas tran slow_start_ua find islow at=1.1m
let slow_start_ratio = slow_start_ua / $main_cm
print slow_start_ratio
meas tran zero_start_ua find izero at=20u
let zero_level = 0.8 * zero_start_ua
meas tran zero_rise when izero=$&zero_level cross=1
let zero_start_us = zero_rise * 1e6
print zero_start_us
.endc
.end
