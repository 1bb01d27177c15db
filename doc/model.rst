.. ----------------------------------------------------------------------------
.. model.rst  Real-number model of the modulator loop
.. ----------------------------------------------------------------------------

=====================
alfdelta loop model
=====================

1. Equations
============

The model (``model/alfdelta_model.sv``) is real-number SystemVerilog. ``make
model`` compiles it with each of its testbenches in Verilator, once, for every
bench and test that runs it; Icarus gives the same bits from the same sources,
noise and jitter included, because the model draws them from a generator of
its own (the Verilog standard's, written out). It holds the loop as five states, all differential except where a side
is named: the summing node v_s, the first integrator's output x1, and per side
of the second integrator the node y = x2/2 and the voltage v_c on C2 behind
R_z. With u the input, s1 and s2 the states of DAC1 and DAC2 (each ramping
between -1 and +1), and i_trim the trim shift as an input voltage, the states
obey the equations below.

.. code-block:: text

   (C1 + C_s) dv_s/dt = (u - v_s)/R_in + 2 s1 I1 - C1 dx1/dt
   dx1/dt             = 2π f_p (A v_s - x1)
   C_x dy/dt          = g(x1 + ξ) + s2 I2 - g_out y - (y - v_c)/R_z
   C2 dv_c/dt         = (y - v_c)/R_z

I1 and I2 are the DAC currents into one summing node and one x2 node, signed
as measured (dp high draws current out of both). g(x1) is the gm-C stage's
current into one x2 node against x1, a table from a large-signal sweep, so
the stage's compression at the x1 extremes is carried. The OTA is one pole at
f_p with DC gain A, which gives the first integrator its leak and its lag.

ξ is the OTA output's transient after a DAC edge, which one pole cannot make.
The two-stage OTA's output takes the DAC current step through C1 for about a
nanosecond, until its first stage catches up, so x1 dips by 40 mV to 46 mV
and the summing node rises by as much. Each DAC edge that changes the state
by Δs adds to ξ, from the edge's midpoint t_e on,

.. code-block:: text

   ξ(t) += Δs Σ_k a_k exp(-(t - t_e)/τ_k),    k = 1, 2, 3

and the gm-C stage sees x1 + ξ. The summing node's excursion loses charge
through R_in, which the model carries as a delay of DAC1 against DAC2
(dac1_shift). DAC1 also switches later than the quantizer testbench's DAC,
by a lag of its own on each side (dac1_lag_up towards +1, dac1_lag_down
towards -1, section 2), and ξ starts at DAC1's midpoint, so s1 runs behind
s2 by dac1_shift and the lag of the edge under way. The sampled x1 that the
testbenches read is x1 + ξ.

Both pairs of states are linear between events, so each is advanced by the
exact solution of its 2 × 2 system (Sylvester's formula with the two real
roots), with its inputs taken as a constant, a ramp and, for the gm-C stage,
the three exponentials of ξ through the slope of g at x1. The DAC states and
g(x1) move linearly over an interval from their values at its ends, which is
exact inside a DAC ramp. An interval ends at every clock edge, at both
corners of each DAC's ramp, at the midpoint where ξ starts, at every noise
sample and input update, and after 4 ns at most. Against intervals of
0.25 ns, the 4 ns limit moves x2 at the sampling edges by 0.28 mV rms.

2. Quantizer, clock and noise
=============================

The master samples x2 less the quantizer's trip point on the rising clock
edge. The DAC current's charge-equivalent time follows the falling edge by
the quantizer's delay less the clock's high time, where the delay is the
extracted quantizer's, clock pin to DAC1, read from a table against the input
(its own table on each side of the trip point, linear in log|v| between
points). The charge-equivalent time is where an ideal step would deliver the
same charge over the edge as the DAC1 current does. It lies 31 ps to 64 ps
after the current's 50% crossing, because the current settles with a tail.
The DAC current then ramps linearly over the rise or fall length of that edge,
centred on that time. That is DAC2's timing. DAC1 follows it by its lag on
the edge's side: the quantizer testbench's DAC drives fixed nodes from its
own tail sources, while in the loop DAC1 steers the top cell's bias into a
summing node that moves by ±45 mV over the edge. The step run reads DAC1's
charge-equivalent time after the falling clock edge where the quantizer
drives it so, and the lag is that less the curve's delay at the same
±100 mV less half a period. Each clock edge carries its own white Gaussian jitter of
5 ps rms, and the DAC is timed from the jittered falling edge, so jitter
reaches the feedback charge as it does in the circuit (design review S4).

The input carries two noises, both estimates from ``.noise`` of the front end,
because ngspice's devices are silent in a transient. The additive one is the
input-referred density with the DAC1 tail's gate line held quiet. The second
is the DAC1 tail current's own relative density, which sets full scale, so in
band it reaches the input as a gain noise, u·δ(t). Both are white, held for a
quarter period and drawn from fixed seeds.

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
   * - a_k, τ_k, dac1_shift, DAC1 lags
     - top cell, x2 held at -100 mV and then +100 mV, the quantizer clocked
       twice and driving both DACs (``benches/blocks/step.sp``)
     - x1 less the one-pole model's response to the run's own DAC1 current,
       fitted by three exponentials and a lasting step a side; DAC1's
       charge-equivalent time after each falling clock edge
   * - noise
     - ``.noise`` of x1, DAC held at +1, 1 kHz to 500 kHz
     - power average; tail alone; tail gate line held quiet
   * - trip, delay table, DAC edges
     - extracted quantizer testbench, trip search and flips at ±10 uV to
       ±100 mV
     - charge-equivalent time of the differential DAC1 current at inputs a
       decade apart; its 10% to 90% time over 0.8
   * - offset, trim shifts
     - calibration testbench, DC balances of every code
     - input-referred, against the middle code

The fitted transient at tt (``make model-corners`` on commit 9969c1a) has
time constants of 0.19 ns, 0.38 ns and 0.75 ns, peaks at 43 mV about 1 ns
after the edge, and fits the run within 2.0 mV rms. DAC1's delay and lags
are listed for each corner in section 6.

4. Agreement with the transistors
=================================

The model is held to the transistors by replay. A transistor run of the
modulator records x1, x2, the summing node, C2's voltage and the decisions.
The model's comparator is then replaced by those decisions, and the model,
without noise or jitter, is driven by the same input. At every sampling edge
the model's x1 and x2 are compared with the transistors', well away from the
transient that follows each DAC edge. Because both integrators hold any
error, a model left to run from one start drifts from the record by tens of
millivolts within a hundred cycles, whatever its parameters. The model is
therefore set to the record's states again every 8 cycles, so each compared
sample is its prediction over one to eight cycles.

The rows ``model_agreement`` and ``model_agreement_x1`` hold the rms of the
model's difference from the transistors over the rms of each state, for x2
and x1. The transistor run is the dc_mean testbench's circuit and clock with
a -6 dBFS tone of 250 kHz, 64 cycles of settling and 190 compared cycles, at
reltol 2e-4. On the same deck at the sign-off's 1e-3, the model's
one-cycle error of x1 at tt was 1.5% against 0.9% at 2e-4 (outside CI), so
the looser tolerance would add the solver's own error to the figure. It
runs at tt and at ff_cold, where the loop's coefficients sit furthest from
their design.

The tolerances rest on the agreement bench of commit 4147735 (``signoff sim
signoff/alfdelta.toml agreement --corner tt,ff_cold``), run as it is and on
copies in which the model bench writes one parameter wrong
(``tests/faults/model_rz_low.patch`` and ``model_gm_high.patch``, applied by
hand). The table gives the x2 figure.

.. list-table::
   :header-rows: 1

   * - Model
     - tt
     - ff_cold
   * - parameters as fitted
     - 11.1%
     - 9.2%
   * - R_z at 0.65 of its value
     - 17.4%
     - 12.6%
   * - gm-C table 20% high
     - 53.6%
     - 28.4%

The limit of 14% for x2 lies 2.9 points above the fitted model's worst
corner, and below R_z at 0.65 at tt and the gm-C stage 20% strong at both
corners, so both planted errors fail the row (design review, M1). x1 is held to 4%
against 2.40% and 2.55% in the CI run of commit b7f46ca, where x2 gave 11.1%
and 9.2%, and 2.39% and 2.55% with DAC1's lags in the CI run of commit
9969c1a, where x2 gave 11.1% and 9.2% again. x1 carries the first integrator, DAC1 and the edge transient,
which x2 then integrates.

What remains of x2's error, 5% to 8% a cycle, comes from the x2 node's
current: between DAC edges the current through R_z is 3% to 6% below what
the gm-C table and I2 give at the same x1, and after each edge the gm-C
stage's response to the dip is not quite that of its DC slope.

5. Long records
===============

The sine testbench's circuit was run for 8192 cycles at tt, ss_hot and
ff_cold at -6 dBFS and reltol 2e-4, three times: with the tone at bin 13
(101.6 kHz), by the deck changes of ``tools/long_record.sh`` on the sine run
of commit 746b402, 63 to 65 CPU-minutes each; and at bins 11 and 17
(86.0 kHz and 132.8 kHz) by ``tools/long_record.sh`` itself on the sine run
folder of ``signoff sim signoff/alfdelta.toml sine``, whose netlist is the
same file, 90 to 93 CPU-minutes each while they shared the machine. None
stopped. ``tools/records.py`` reads each record's decisions and runs the
model, without noise or jitter, on the same stimulus and record with the
parameter file that the model bench wrote at that corner. The model of
commit 4147735 ran with that commit's parameter files, and the model of
commit 9969c1a with the files of its CI run (ss_hot) and of ``make
model-corners`` (tt, ff_cold), whose DAC1 lags are listed in section 6.

.. list-table::
   :header-rows: 1

   * - Corner, tone bin
     - Transistors
     - Model, 4147735
     - Model, 9969c1a
     - Difference, 9969c1a
   * - tt, 11
     - 69.86 dB
     - 68.09 dB
     - 69.55 dB
     - -0.31 dB
   * - tt, 13
     - 66.90 dB
     - 65.91 dB
     - 67.68 dB
     - +0.78 dB
   * - tt, 17
     - 68.28 dB
     - 67.48 dB
     - 68.00 dB
     - -0.28 dB
   * - ss_hot, 11
     - 68.60 dB
     - 66.34 dB
     - 67.85 dB
     - -0.75 dB
   * - ss_hot, 13
     - 66.77 dB
     - 65.53 dB
     - 65.22 dB
     - -1.55 dB
   * - ss_hot, 17
     - 67.78 dB
     - 65.67 dB
     - 66.19 dB
     - -1.59 dB
   * - ff_cold, 11
     - 61.03 dB
     - 61.38 dB
     - 58.38 dB
     - -2.65 dB
   * - ff_cold, 13
     - 59.96 dB
     - 60.17 dB
     - 59.21 dB
     - -0.75 dB
   * - ff_cold, 17
     - 60.37 dB
     - 59.64 dB
     - 60.62 dB
     - +0.25 dB

Over the three records of each corner the model of commit 9969c1a is
+0.06 dB from the transistors at tt, -1.30 dB at ss_hot and -1.05 dB at
ff_cold, against -1.19 dB, -1.87 dB and -0.06 dB for commit 4147735. The
model of commit 746b402, before the mending, gave 68.83, 65.11 and 61.03 dB
on the bin-13 stimulus. On that stimulus the model is within 1 dB of the
transistors at tt and ff_cold and 1.55 dB low at ss_hot, where it was
1.24 dB low at commit 4147735. At ss_hot it errs low on all three records,
by 0.75 dB to 1.59 dB, so the difference there is the model's and not one
record's: the SNDR row, which the sign-off holds at ss_hot and ss_cold on
the model, errs on the safe side. The model's own SNDR on one stimulus moves
by up to 2.3 dB when the amplitude changes by 20 uV (65.22 to 67.54 dB at
ss_hot on bin 13, five amplitudes 10 uV apart), so one record fixes a
difference only to about ±1.5 dB. Every record's SNDR is set by the
in-band floor. Earlier records of the bin-13 stimulus at reltol 5e-4 gave
the transistors 66.27, 69.63 and 62.24 dB (design failures, section 7.9).

The agreement within 1 dB that the model was asked for is met at tt and
ff_cold on the bin-13 stimulus but not at ss_hot, after three recorded
attempts: the mending of commit 4147735 (-1.24 dB, the best), DAC1's lags
of commit 9969c1a (-1.55 dB), and DAC2's lags from the same step run,
tried on a copy and not kept (design failures, section 7.12). It stands on
the pending list with its best figure.

The transistors' HD2 at ss_hot is -86.4, -84.7 and -84.5 dBc on the three
records. The model of commit 4147735 gave -74.5, -72.3 and -73.3 dBc,
because the delay curve's two sides differ by 10 ps there and the model
timed DAC1 by them. In the loop DAC1's two sides come within 3 ps of each
other (design failures, section 7.11), and with DAC1's lags from the step
run the model gives -87.3, -83.3 and -77.5 dBc.

What remains at ss_hot is not found. Replayed on the 512-cycle record at
ss_hot (below), x1 after rising and after falling DAC edges still differs
from the transistors' by +0.64 mV and -0.69 mV on average (-0.32 mV and
+0.27 mV at tt, -0.60 mV and +0.58 mV at ff_cold), against +0.91 mV and
-1.01 mV before DAC1's lags. The fitted edge transient's slowest
exponential (1.47 ns at ss_hot against 0.75 ns at tt) still adds about
1.2 mV to x1 at the next sampling edge there, so the transient's tail is
one place to look.

The replay of the first 512 cycles of records of the same kind (the same
deck with a record of 512 cycles, so a tone of 1.63 MHz) shows where each
change acted, with the parameter files of each commit. The table gives the
one-cycle figures (restart every cycle) before the mending (746b402), after
it (4147735) and with DAC1's lags (9969c1a).

.. list-table::
   :header-rows: 1

   * - Corner
     - x1: 746b402, 4147735, 9969c1a
     - x2: 746b402, 4147735, 9969c1a
   * - tt
     - 2.09%, 0.39%, 0.51%
     - 10.8%, 8.0%, 8.0%
   * - ss_hot
     - 5.77%, 1.66%, 1.21%
     - 23.7%, 11.6%, 11.4%
   * - ff_cold
     - 0.63%, 0.50%, 0.53%
     - 5.6%, 5.2%, 5.2%

Before the mending, x1 was off by 1.8 mV, 3.5 mV and 0.75 mV at the next
edge after every DAC edge, and x2 by 8 mV to 12 mV. The lasting part of x1's
error is the charge that the summing node loses, the rest of x2's the dip of
x1 through the gm-C stage (design failures, sections 7.5 and 7.6).

6. Results
==========

The model's figures and its main parameters at each corner are listed below,
from the model, model_delay and agreement benches of ``signoff run
signoff/alfdelta.toml`` on commit 02e4d38. SNDR is taken with a -6 dBFS tone
at 98.6 kHz over 2^16 cycles with noise and jitter, and the dynamic range
from tones of -70 to -20 dBFS over 2^14 cycles. The sign-off runs the model
at all four corners, the specification's row holding ss_hot and ss_cold and
the project's row tt and ff_cold.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - SNDR (dB)
     - 65.82
     - 63.74
     - 65.08
     - 63.00
   * - Dynamic range (dB)
     - 73.41
     - 70.75
     - 72.45
     - 72.70
   * - R_in (kohm), C1 (pF)
     - 19.99, 4.00
     - 22.33, 4.40
     - 21.78, 4.40
     - 17.83, 3.60
   * - I1, I2 (uA a side)
     - 10.01, 2.82
     - 8.98, 2.54
     - 9.15, 2.59
     - 11.21, 3.16
   * - OTA gain, pole (kHz)
     - 1301, 89.0
     - 747, 100.2
     - 1152, 98.1
     - 1985, 91.0
   * - R_z (kohm), C2 (pF), C_x (fF)
     - 17.29, 1.00, 177
     - 19.30, 1.10, 173
     - 18.83, 1.10, 177
     - 15.42, 0.90, 181
   * - Additive noise (nV/√Hz), DAC1 tail (10⁻⁷/√Hz)
     - 47.6, 3.32
     - 57.2, 3.48
     - 43.4, 3.38
     - 39.4, 3.06
   * - Delay at ±10 uV, positive and negative input (ns)
     - 8.195, 8.187
     - 8.347, 8.355
     - 8.359, 8.369
     - 8.095, 8.078
   * - DAC rise, fall ramp (ps)
     - 66, 75
     - 125, 166
     - 181, 141
     - 25, 22
   * - Edge transient peak (mV), DAC1 delay (ps)
     - 43.5, 134
     - 46.3, 121
     - 38.9, 129
     - 40.7, 48
   * - DAC1 lag towards +1, towards -1 (ps)
     - 20.4, 23.1
     - 46.5, 44.0
     - 22.6, 17.8
     - 8.3, 16.5
   * - Delay path against the extracted curve (ps)
     - 0.22
     - 0.25
     - 0.20
     - 0.22
   * - Replay error of x2 and x1 (%)
     - 11.6, 1.14
     -
     -
     - 8.7, 0.77

The delay path of the model itself is checked against the extracted curve at
every corner by the model_delay bench. The model's quantizer and DAC timing
are run with x2 held at each input on each side of the trip point, the
fitted ones and those between, and the time from its sampling edge to its
DAC ramp's centre is compared with the extracted quantizer's
charge-equivalent delay. On copies of commit 4147735 at tt and ss_hot, a
lookup that takes the other side's table moved the figure from 0.3 ps to
7.6 ps and 11.3 ps, under the 20 ps limit, because the two sides of the
extracted curve differ by at most 17 ps. The negative side's table read
without its sign gave 438 ps and 539 ps, and a ramp started half its length
late 75 ps and 199 ps, both failing the row (design review, M4).

7. What the model leaves out
============================

The model is linear between events apart from the gm-C table, and leaves out
the effects below. Each was either measured on the transistors or is small
against the loop's own figures.

- The quantizer's hysteresis, -0.18 mV to -0.35 mV over the corners. The
  model decides on x2 less the mean of the two trip points.
- The DAC current's shape within an edge, which is taken as a linear ramp
  centred on its charge-equivalent time.
- The 3% to 6% shortfall of the x2 node's current between DAC edges
  (section 4).
- DAC2's own timing in the loop. DAC2 is timed by the quantizer testbench's
  curve. Its differential current into the step run's held x2 nodes
  carries a spike of 6 and 10 times its own current at the two edges at
  ff_cold, of one sign whichever way it turns, so its charge-equivalent lag
  came out at
  -106 ps to +456 ps and depends on the side at which x2 is held (design
  failures, section 7.12).
- Common-mode behaviour, and the gm-C stage's output current against x2
  beyond the leak g_out.
- The noise of the gm-C stage and the quantizer, which reaches the input
  divided by the first integrator's gain, and the frequency shape of the
  front end's noise, which is taken as its power average over the band.

8. Loop coefficients against the RC spread
==========================================

Every coefficient of the loop moves with the products of the kit's resistors
and capacitors. At the model bench's four corners, R_in·C1/T is 5.12 at tt,
6.29 at ss_hot, 6.13 at ss_cold and 4.11 at ff_cold, a common RC scale of
0.80 to 1.23. gm2 follows 1/R within -8% (ss_hot) and +6% (ff_cold), and
the delay from the sampling edge to DAC1's charge lies between 0.518 T and
0.535 T. The studies below ran on the model without noise or jitter unless
stated, at a -6 dBFS tone, each figure the mean of four tones near 100 kHz
(bins 45 to 53 of 2^15 cycles, or 89 to 107 of 2^16), with
``tools/loop_study.py``. Their parameter files are those that the model
bench wrote at each corner. The spread of four tones is 0.2 dB to 1 dB.

8.1 Where the fast corner lost
------------------------------

The tt parameter file of the CI run of commit 5b4a7f0 gave 67.9 dB, and its
ff_cold file 60.3 dB. The table below puts ff_cold's values into the tt file
a group at a time (``tools/loop_study.py swap``).

.. list-table::
   :header-rows: 1

   * - ff_cold's values put in
     - SNDR (dB)
   * - none (tt)
     - 67.9
   * - I1; R_in; C1 and C_s
     - 66.7; 68.2; 66.9
   * - gm table; R_z; C2; C_x; I2; g_out
     - 66.3; 67.1; 66.3; 68.3; 69.2; 68.1
   * - OTA gain and pole
     - 67.7
   * - quantizer delay and trip; DAC edges; DAC1 delay and lags
     - 67.4; 68.2; 68.1
   * - OTA transient after an edge; offset
     - 67.8; 68.3
   * - every RC-set value (R_in, C1, C_s, I1, gm, R_z, C2, C_x, I2, g_out)
     - 59.4
   * - every other value
     - 68.2
   * - every value (ff_cold)
     - 60.3

No value alone costs more than 1.6 dB, while the RC-set values together cost
8.5 dB and the rest together nothing. The fast corner's loss is the common RC
scale, as in the idealised loop.

8.2 Exact coefficients for the built delay
------------------------------------------

``tools/loop_design.py`` samples the loop's pulse response with the DAC pulse
from τd to 1 + τd and the x2 node capacitance C_x beside R_z and C2, and
holds it to that of NTF = (1 - z⁻¹)² with the quantizer's gain free. It
reproduces the design's b = 2.05 and c = 0.976 at τd = 0.55 without the pole.
At the built τd = 0.515 it gives τz = 0.676 and β = 1.339 without the pole,
and with C_x/C2 = 0.176 (τp = R_z·(C2 ∥ C_x) = 0.137 T) τz = 0.913 and
β = 1.282, which match the target pulse response to 3.4% rms. The loop as it
was built had τz = 0.823 and β = 1.41 at tt.

8.3 Placement over the corners
------------------------------

R_z, I2 and C2 were swept on the parameter files of the four corners, with
the bias filters of section 8.5 in place and R_z at 12.8 kohm, with noise and
jitter at -6 dBFS and -40 dBFS. The table below gives the candidates that
decided the choice, each figure for tt, ss_hot, ss_cold and ff_cold in turn.

.. list-table::
   :header-rows: 1

   * - Change
     - -6 dBFS, with noise (dB)
     - -6 dBFS, noise-free (dB)
     - -40 dBFS, with noise, SNDR less the level (dB)
   * - none (R_z 12.8 kohm)
     - 65.2, 64.9, 65.8, 59.8
     - 67.7, 68.2, 69.8, 60.3
     - 71.0, 72.7, 72.7, 72.7
   * - R_z × 1.25
     - 65.9, 63.9, 65.5, 62.5
     - 69.6, 67.0, 68.9, 63.8
     - 70.6, 70.3, 73.3, 73.5
   * - R_z × 1.35 (built)
     - 66.0, 63.8, 65.3, 63.6
     - 69.4, 66.3, 68.2, 64.7
     - 70.9, 69.6, 73.3, 73.0
   * - R_z × 1.4
     - 65.7, 63.8, 65.1, 63.4
     - 69.2, 65.9, 67.5, 64.8
     - 71.0, 69.0, 73.0, 73.3
   * - R_z × 0.95, C2 × 1.45
     - 65.9, 63.9, 65.0, 65.0
     - 69.6, 66.4, 67.7, 66.8
     - 73.1, 64.2, 67.1, 73.1
   * - R_z × 1.35, C_x × 0.7
     - 66.0, 64.0, 65.2, 65.2
     - 69.6, 67.0, 67.4, 66.5
     - 73.5, 64.4, 67.5, 73.3

A placement that lifts ff_cold past about 64 dB, by a larger C2 or a shorter
x2 node pole, costs the slow corners 5 to 8 dB at -40 dBFS, where idle tones
near 400 kHz to 470 kHz rise in band. This is the loop's own behaviour at a
large RC scale: with an ideal OTA, a linear gm table, a flat delay and no
edge effects, R_z × 0.95 with C2 × 1.45 gave 74.8 dB at -40 dBFS on the tt
file and 66.5 dB at an RC scale of 1.25. R_z × 1.35 (17.3 kohm at tt) is
built: the fast corner gains 3.8 dB at -6 dBFS, and the slow corners lose
about 1 dB at -6 dBFS and at most 3.1 dB at -40 dBFS (ss_hot). At this
placement a shorter pole helps only the fast corner, so C_x is left as it is.
In the terms of section 8.2, τz = 1.11 and β = 1.41 at tt, 1.2 and 1.1 times
the exact design with the pole.

8.4 SNDR against the RC scale
-----------------------------

The plot below scales every capacitance of the loop (C1, C_s, C2, C_x) on the
tt parameter file of the model bench at commit 26bfd57, so that every time
constant moves and full scale does not (``tools/loop_study.py scale
PARAMETERS --design "R_z 12.8 k (before):r_z=0.7407" --level -6 -40 --plot
doc/rc_scale.png``, no noise, four tones of 2^15 cycles a point). Over the
scale of 0.78 to 1.25 the -6 dBFS SNDR stays between 65.3 dB and 69.1 dB,
where the loop before fell to 60.3 dB at 0.78. At -40 dBFS both stay between
71.9 dB and 75.5 dB above the level on this file.

.. image:: rc_scale.png

8.5 Noise
---------

The bias cell's filter resistors on the pMOS mirror gates (RF1) and on
DAC1's tail gate (RF2) were 200 kohm with 1 pF. Their thermal noise moved
every mirrored current, so the DAC1 tail's relative noise was 5.0·10⁻⁷/√Hz.
At 20 kohm with 5 pF (1.6 MHz) it was 3.3·10⁻⁷/√Hz at tt, and RF1 is now
16 kohm with 6.3 pF, because the tail's mirror, matched for full scale, passes
the gate line's noise in full (design failures, section 7.14). The tail's
noise is 3.06·10⁻⁷/√Hz to 3.48·10⁻⁷/√Hz over the corners. The reference
loop's margin rose from 61° to 70° at ff_cold.

Of the additive input noise at ss_hot, 63.2 nV/√Hz at commit 26bfd57, the
OTA's CMFB loads M5 and M6 held 27%, R_in 24%, DAC1's tail and CM sources
with their degeneration 29% and the OTA's input pair 15% (a ``.noise`` run of
the model bench's front end with the tail gate grounded). The CMFB loads now
carry 50 mV of degeneration, and the additive noise is 47.6 nV/√Hz at tt,
57.2 nV/√Hz at ss_hot, 43.4 nV/√Hz at ss_cold and 39.4 nV/√Hz at ff_cold
(design failures, section 3.9), against the budget's 43 nV/√Hz. R_in's own
thermal noise is 26 nV/√Hz at tt, and the thermal noise of DAC1's 15 kohm
tail degeneration alone, times R_in, is 21 nV/√Hz, so the budget leaves
little for the OTA and the CM sources.

Noise and jitter cost the model 4.1 dB at tt (69.53 dB to 65.44 dB), 2.7 dB
at ss_hot (66.32 dB to 63.59 dB), 2.4 dB at ss_cold (68.18 dB to 65.74 dB)
and 1.8 dB at ff_cold (65.12 dB to 63.37 dB), where at most 1.5 dB was asked
(``tools/loop_study.py scale PARAMETERS --scales 1 --level -6``, with and
without ``--noise``, on the parameter files of the model bench in the
sign-off run of commit 02e4d38, four tones of 2^15 cycles). The cost grows
with the noise-free SNDR, because the noise itself moves little between the
corners.

The model bench prints the additive density over the band (noise_v), the
same below 20 kHz, where the calibration decides (noise_low_v), and the share
of the front end's noise power with DAC1 held at +1 that comes from the
tail's gate line (noise_tail_share). Below 20 kHz the additive density is
128 nV/√Hz at tt, 157 nV/√Hz at ss_hot, 112 nV/√Hz at ss_cold and
104 nV/√Hz at ff_cold, two to three times the band's, because flicker noise
rises there. The tail's gate line holds 85% to 91% of the noise with DAC1 at
+1 (block runs of the model bench's netlists at commit 26bfd57); in the
sign-off run of commit 02e4d38 the density below 20 kHz is 85 nV/√Hz to
126 nV/√Hz and the share 0.88 to 0.92.

8.6 Long records on the retuned loop
------------------------------------

The sine testbench's circuit of commit 1823a13 (R_z at 17.3 kohm, the OTA
with its common-mode compensation of review row C2) was run for 8192 cycles
at tt, ss_hot and ff_cold, -6 dBFS at bin 13 and reltol 2e-4, by
``tools/long_record.sh`` on a sine run folder of that circuit (62 to 66
CPU-minutes each, none stopped). ``tools/records.py`` ran the model without
noise or jitter on the same stimulus, with the parameter files that ``signoff
sim signoff/alfdelta.toml model`` wrote at each corner on the same commit. The
same records with the OTA of commit 4afd35b in place of the built one (the
sense resistors in rppd, no 1 pF on vcm, 38 fF sense bypasses) were run at tt
and ff_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, built OTA
     - Transistors, OTA of 4afd35b
     - Model
     - Model less transistors, built OTA
   * - tt
     - 67.23 dB
     - 69.59 dB
     - 70.81 dB
     - +3.58 dB
   * - ss_hot
     - 64.33 dB
     -
     - 66.88 dB
     - +2.55 dB
   * - ff_cold
     - 62.27 dB
     - 64.55 dB
     - 66.03 dB
     - +3.76 dB

Replayed on the built circuit's records every 8 cycles
(``tools/replay.py``, 2048 cycles), the model's x2 differs by 10.2%, 11.1%
and 8.0% of its rms and its x1 by 0.9% to 1.0%, within the agreement rows,
and the quantizer's decisions follow the sign of x2 less the trip point at
all but 7, 42 and 11 of 8191 edges, each within 1.4 mV of the trip. In the
top quarter of the band the transistors' noise lies 2.4 dB to 3.7 dB above
the model's at every corner, and 2.8 dB to 4.3 dB above in the upper three
quarters at tt and ff_cold, so the difference is mostly in the shaped noise
and not in a tone or a harmonic (HD2 and HD3 are under -72 dBc on both).
The OTA's common-mode compensation is the only difference between the two
transistor circuits, and they differ by 2.3 dB at tt and ff_cold, which the
model, having no common mode, cannot show. A third record at tt, the built
OTA with its sense resistors back in rppd, gave 66.22 dB (``tools/long_record.sh`` on the same run folder with R3 and R4 changed,
outside CI), so the rhigh resistors are not the cause, and records of nearly
the same circuit differ by about 1 dB. The
model's noise-free SNDR is then 1.2 dB to 1.5 dB above the transistors with
the older OTA and 2.6 dB to 3.8 dB above with the built one, against the
1 dB asked; this stays in signoff/pending as model_sndr_agreement. With
noise and jitter costing about 2 dB at ff_cold (section 8.5), the built
transistor circuit of commit 1823a13 would come near 60 dB there, under the
sndr_every_corner row that the model meets at 63.0 dB. The circuit as built
since differs in its CMFB loads and its bias mirrors, and was not recorded.
