alfdelta quantizer delay curve, control block
* ----------------------------------------------------------------------------
* delay_curve.sp  Clock-to-DAC delay against input, both sides
* ----------------------------------------------------------------------------

* This control block runs on the circuit of the quantizer testbench, after
* its own control block (which leaves trips, per, tfirst and large) or after
* a preamble that sets them. $MAGNITUDES is a list of input magnitudes whose
* length is a multiple of three.

.control
compose magnitudes values $MAGNITUDES
let count = length(magnitudes)

* Each run flips the decision three times on one side, at samples 2, 4 and 6,
* each after a sample 100 mV past the other side's trip point.
let side = 0
while side < 2
  let sign  = 1 - 2*side
  let trip  = trips[$&side]
  let otherside = 1 - side
  let back  = trips[$&otherside] - sign*large
  let first = 0
  while first < count
    let second = first + 1
    let third  = first + 2
    let va = trip + sign*magnitudes[$&first]
    let vb = trip + sign*magnitudes[$&second]
    let vc = trip + sign*magnitudes[$&third]
    alterparam d0 = $&back
    alterparam d1 = $&back
    alterparam d2 = $&va
    alterparam d3 = $&back
    alterparam d4 = $&vb
    alterparam d5 = $&back
    alterparam d6 = $&vc
    alterparam d7 = $&back
    reset
    tran 10p 130n 0 20p
    let vhalf = v(vdd)[0]/2

    * The differential current is what the integrator sees. Each side alone
    * switches on faster than off, which is no asymmetry of the pair.
    let idac = i(vam1p) - i(vam1n)

    * Clock pin to DAC1 current midpoint, and the current's 10% to 90% time
    foreach index 2 4 6
      let edge   = tfirst + $index*per
      let before = edge + 0.3*per
      let after  = edge + 0.95*per
      let opened = edge - 0.25*per
      let tclock = 0
      let tdac   = 0
      let t10    = 0
      let t90    = 0
      meas tran tclock when v(clk)=$&vhalf rise=1 td=$&opened > /dev/null
      meas tran ibefore find idac at=$&before > /dev/null
      meas tran iafter find idac at=$&after > /dev/null
      let imid = (ibefore + iafter)/2
      let i10  = ibefore + 0.1*(iafter - ibefore)
      let i90  = ibefore + 0.9*(iafter - ibefore)
      meas tran tdac when idac=$&imid cross=1 td=$&before > /dev/null
      meas tran t10 when idac=$&i10 cross=1 td=$&before > /dev/null
      meas tran t90 when idac=$&i90 cross=1 td=$&before > /dev/null
      meas tran charge integ idac from=$&before to=$&after > /dev/null
      let slot   = first + ($index - 2)/2
      let input  = sign*magnitudes[$&slot]
      let delay  = after - (charge - ibefore*(after - before))/(iafter - ibefore) - tclock
      let width  = t90 - t10
      let swing  = iafter - ibefore
      let middle = tdac - tclock
      echo "curve_point $&input $&delay $&width $&swing $&middle"
    end
    destroy all
    let first = first + 3
  end
  let side = side + 1
end
let rising  = trips[0]
let falling = trips[1]
echo "curve_trips $&rising $&falling"
.endc
