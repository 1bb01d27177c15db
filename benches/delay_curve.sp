alfdelta quantizer delay curve, control block
* ----------------------------------------------------------------------------
* delay_curve.sp  Clock-to-DAC delay against input, both sides
* ----------------------------------------------------------------------------

* This control block runs on the circuit of the quantizer testbench, after
* its own control block (which leaves trips, per, tfirst and large) or after
* a preamble that sets them and both. $MAGNITUDES is a list of input
* magnitudes whose length is a multiple of three.

.control
compose magnitudes values $MAGNITUDES
let count = length(magnitudes)

* Each run flips the decision three times on one side, at samples 2, 4 and 6,
* each after a sample 100 mV past the other side's trip point. With both set,
* one run flips at every sample from 2 to 7, to one side and back at each
* magnitude in turn, which serves inputs well past the trip point.
let sides = 2 - both
let side = 0
while side < sides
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
    let b3 = back
    let b5 = back
    let b7 = back
    if both = 1
      let b3 = trips[$&otherside] - sign*magnitudes[$&first]
      let b5 = trips[$&otherside] - sign*magnitudes[$&second]
      let b7 = trips[$&otherside] - sign*magnitudes[$&third]
    end
    alterparam d0 = $&back
    alterparam d1 = $&back
    alterparam d2 = $&va
    alterparam d3 = $&b3
    alterparam d4 = $&vb
    alterparam d5 = $&b5
    alterparam d6 = $&vc
    alterparam d7 = $&b7
    reset
    tran 10p 130n 0 20p
    let vhalf = v(vdd)[0]/2

    * The differential current is what the integrator sees. Each side alone
    * switches on faster than off, which is no asymmetry of the pair.
    let idac = i(vam1p) - i(vam1n)

    * Clock pin to the DAC1 current's charge-equivalent time, where an ideal
    * step would deliver the same charge over the window, to its midpoint,
    * and the current's 10% to 90% time. Odd samples flip back to the other
    * side, and are read only with both set.
    foreach index 2 3 4 5 6 7
      let odd  = $index - 2*floor($index/2)
      let take = 1 - odd + odd*both
      if take = 1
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
        let slot   = first + floor(($index - 2)/2)
        let input  = (1 - 2*odd)*sign*magnitudes[$&slot]
        let delay  = after - (charge - ibefore*(after - before))/(iafter - ibefore) - tclock
        let width  = t90 - t10
        let swing  = iafter - ibefore
        let middle = tdac - tclock
        echo "curve_point $&input $&delay $&width $&swing $&middle"
      end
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
