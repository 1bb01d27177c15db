.. ----------------------------------------------------------------------------
.. model.rst  Real-number model of the modulator loop
.. ----------------------------------------------------------------------------

=====================
alfdelta loop model
=====================

1. Equations
============

The model (``model/alfdelta_model.sv``) is real-number SystemVerilog that Icarus
runs. It holds the loop as five states, all differential except where a side
is named: the summing node v_s, the first integrator's output x1, and per side
of the second integrator the node y = x2/2 and the voltage v_c on C2 behind
R_z. With u the input, s = ±1 the DAC state and i_trim the trim shift as an
input voltage, the states obey the equations below.

.. code-block:: text

   (C1 + C_s) dv_s/dt = (u - v_s)/R_in + 2 s I1 - C1 dx1/dt
   dx1/dt             = 2π f_p (A v_s - x1)
   C_x dy/dt          = g(x1) + s I2 - g_out y - (y - v_c)/R_z
   C2 dv_c/dt         = (y - v_c)/R_z

I1 and I2 are the DAC currents into one summing node and one x2 node, signed
as measured (dp high draws current out of both). g(x1) is the gm-C stage's
current into one x2 node against x1, a table from a large-signal sweep, so
the stage's compression at the x1 extremes is carried. The OTA is one pole at
f_p with DC gain A, which gives the first integrator its leak and its finite
settling after each DAC edge.

Both pairs of states are linear between events, so each is advanced by the
exact solution of its 2 × 2 system with the inputs held (Sylvester's formula
with the two real roots). An interval ends at every clock edge, at both
corners of a DAC edge, at every noise sample, at every input update of the
testbench and after 2 ns at most. Inside a DAC edge the intervals are a
quarter of its length, with the DAC state taken at each one's middle, and
g(x1) is held at the mean of its values at the interval's two ends.

2. Quantizer, clock and noise
=============================

The master samples x2 less the quantizer's trip point on the rising clock
edge. The DAC current's midpoint follows the falling edge by the quantizer's
delay less the clock's high time, where the delay is the extracted
quantizer's, clock pin to DAC1 midpoint, read from a table against the input
(its own table on each side of the trip point, linear in log|v| between
points). The DAC current then ramps linearly over the rise or fall length of
that edge. Each clock edge carries its own white Gaussian jitter of 5 ps rms,
and the DAC is timed from the jittered falling edge, so jitter reaches the
feedback charge as it does in the circuit (design review S4).

The input carries two noises, both estimates from ``.noise`` of the front end,
because ngspice's devices are silent in a transient. The additive one is the
input-referred density with the DAC1 tail's gate line held quiet. The second
is the DAC1 tail current's own relative density, which sets full scale, so in
band it reaches the input as a gain noise, u·δ(t). Both are white, drawn
every 2 ns from fixed seeds.

3. Parameters
=============

Every parameter comes from transistor runs that the bench makes at the corner
it runs at, on the netlists of the sign-off (schematic OTA, gm-C stage, bias
cell and trim DAC, extracted quantizer and DAC switches). No value is typed in,
and a value that its run cannot give stops the bench. The table lists the runs.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Parameter
     - Run
     - Reading
   * - R_in, I1, I2
     - top cell at DC, DAC held in each state, loop closed at DC by a servo
     - chord of R_in; half the change of each DAC's current
   * - A, f_p
     - AC of the top cell, x1 over v_s
     - gain at 10 Hz; one-pole fit up to 1/(2πT)
   * - C1, C_s
     - same AC run
     - Im(I/V)/ω of C1 at 1 MHz, of the rest of the summing node at 10 MHz
   * - R_z, C2
     - AC current into the joint of R_z and C2, x2 held
     - admittance at 1 MHz
   * - C_x
     - AC current into x2, held only at DC
     - node admittance less the C2 branch and g_out, at 50 MHz
   * - g(x1), g_out
     - DC sweep of x1 over ±200 mV with x2 held; sweep of x2
     - table of 41 points; slope against x2
   * - noise
     - ``.noise`` of x1, DAC held at +1, 1 kHz to 500 kHz
     - power average; tail alone; tail gate line held quiet
   * - trip, delay table, DAC edges
     - extracted quantizer testbench, trip search and flips at ±10 uV to
       ±100 mV
     - fitted points a decade apart; 10% to 90% of the differential DAC1
       current over 0.8
   * - offset, trim shifts
     - calibration testbench, DC balances of every code
     - input-referred, against the middle code

The delay is read on the differential DAC1 current. Each side alone switches
on faster than off, so a single-ended reading shows 73 ps between rising and
falling decisions at tt, which the pair does not have (5 ps). A model with
the single-ended delays gave 57 dB at tt against 68 dB with the differential
ones.

4. Agreement with the transistors
=================================

The model is held to the transistors on the rms of x2 over a run of 256 cycles
at a DC input of a quarter of full scale, after 128 cycles of settling, with
neither noise nor jitter in the model (row model_agreement, tt). The
transistor run is the dc_mean testbench's circuit and clock, so it has the
same extracted quantizer and the same solver settings. x2 carries the direct
path I2·R_z and the gm-C stage, which a wrong loop filter moves.

The tolerance of 10% rests on runs of the model with the parameters of tt,
outside CI. Over DC inputs from 0.23 to 0.27 of full scale and settling of
100 to 200 cycles the rms of x2 lay between 72.3 mV and 77.2 mV, so the
stimulus alone moves it by up to 7%. The table gives what an error of one
parameter does to it at the agreement input.

.. list-table::
   :header-rows: 1

   * - Error
     - rms of x2
   * - R_z tenfold low (the planted fault)
     - +102%
   * - gm2 20% high, 20% low
     - +18.8%, -8.6%
   * - I2 20% high, 20% low
     - +10.2%, -6.9%
   * - R_z 20% high, 20% low
     - +4.9%, -0.3%
   * - C_x 50% high, 50% low
     - -1.7%, +6.2%

A model without R_z or with a gm-C stage 20% strong fails the row, while
errors of R_z or C_x up to 20% pass it. Those are held by the block runs
that give the two values.

x1 is printed and not held. The transistors' x1 carries a spike of about
40 mV for 2 to 3 ns after each DAC edge, coupled from the summing node through
C1 while the OTA's second stage catches up, which the one-pole OTA does not
make. Its rms is therefore higher on the transistors.

5. Results
==========

The model's figures and its main parameters at each corner are listed below,
from the model, model_delay and agreement benches of the CI runs of commits
038022d, 110dc1d and 1bb9e03, which gave the same figures. SNDR is taken with
a -6 dBFS tone at 98.6 kHz over 2^16 cycles with noise and jitter, and the
dynamic range from tones of -80 to -20 dBFS over 2^14 cycles. The sign-off
runs the model at ss_hot and ss_cold, where the specification holds SNDR. The
tt and ff_cold columns come from the run of 038022d, whose configuration then
still ran the model at every corner. ``make model-corners`` repeated both
columns exactly on commit ed2d631.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - SNDR (dB)
     - 64.67
     - 62.95
     - 64.72
     - 59.83
   * - Dynamic range (dB)
     - 72.98
     - 69.98
     - 72.99
     - 72.64
   * - R_in (kohm), C1 (pF)
     - 19.99, 4.00
     - 22.33, 4.40
     - 21.78, 4.40
     - 17.83, 3.60
   * - I1, I2 (uA a side)
     - 9.91, 2.80
     - 8.81, 2.49
     - 8.91, 2.52
     - 11.15, 3.14
   * - OTA gain, pole (kHz)
     - 1256, 91.4
     - 742, 100.2
     - 1079, 103.7
     - 1887, 94.7
   * - R_z (kohm), C2 (pF), C_x (fF)
     - 12.82, 1.00, 176
     - 14.31, 1.10, 180
     - 13.97, 1.10, 172
     - 11.44, 0.90, 176
   * - Additive noise (nV/√Hz), DAC1 tail (10⁻⁷/√Hz)
     - 52.2, 4.96
     - 63.2, 4.99
     - 47.1, 5.10
     - 43.0, 4.74
   * - Delay, positive and negative input (ns)
     - 8.147, 8.141
     - 8.302, 8.286
     - 8.322, 8.310
     - 8.046, 8.039
   * - DAC rise, fall ramp (ps)
     - 66, 75
     - 58, 198
     - 182, 140
     - 158, 22
   * - Delay table against the extracted curve (ps)
     - 0.02
     - 0.28
     - 0.01
     - 0.04

At tt the model holds the rms of x2 of the transistors within 1.1% (72.3 mV
against 73.1 mV). The rms of x1 is 41.6 mV against 50.7 mV, for the reason
given in section 4.

Without noise or jitter the same parameters give 68.9 dB at tt, 65.7 dB at
ss_hot, 68.7 dB at ss_cold and 60.6 dB at ff_cold (2^16 cycles, outside CI).
The low figure at ff_cold follows the RC products, which are 19% below
typical there, so the loop's b and c coefficients sit below their exact
values, where the loss is steep. Noise and jitter cost 2.8 dB to 4.2 dB, most
of it the bias filter's noise (design failures, section 7.3).

The DAC ramps are read as the 10% to 90% time of the differential DAC1
current over 0.8. A ramp centred on the current's midpoint delivers the
charge of an ideal step at that midpoint, so the ramp's length moves the
charge only through the OTA's settling, and the spread of these figures over
the corners is of little weight. The midpoints carry the asymmetry that
matters, 5 ps to 16 ps between the two directions.

6. What the model leaves out
============================

The model is linear between events apart from the gm-C table, and leaves out
the effects below. Each was either measured on the transistors or is small
against the loop's own figures.

- The summing node's peak after a DAC edge. The transistors' v_s peaks at
  47 mV about 1.1 ns after a DAC1 step at tt and settles to 13.4 mV, while the
  one-pole OTA rises smoothly to 13.6 mV. The OTA's output is soft at high
  frequency and it has a second pole near 30 MHz, which one pole cannot
  make. The lost charge through R_in differs by a few femtocoulombs an edge
  against 155 fC of I1·T, and the agreement row and the tt record (67.2 dB on
  the transistors, 2048 cycles, against 68.9 dB in the model without noise,
  2^16 cycles) bound its effect.
- The quantizer's hysteresis, -0.18 mV to -0.35 mV over the corners. The
  model decides on x2 less the mean of the two trip points.
- The DAC current's shape within an edge, which is taken as a linear ramp.
- Common-mode behaviour, and the gm-C stage's output current against x2
  beyond the leak g_out.
- The noise of the gm-C stage and the quantizer, which reaches the input
  divided by the first integrator's gain, and the frequency shape of the
  front end's noise, which is taken as its power average over the band.
