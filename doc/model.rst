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

RESULTS
