.. ----------------------------------------------------------------------------
.. datasheet.rst  alfdelta modulator datasheet
.. ----------------------------------------------------------------------------

==================
alfdelta datasheet
==================

1. Description
==============

alfdelta is the current-sense ADC front end of a power-management chip: a
second-order, single-bit, continuous-time delta-sigma modulator in IHP SG13G2
with 1.2 V sg13_lv devices. It samples at 64 MHz with an oversampling ratio
of 64, so its band is 500 kHz, and converts ±400 mV differential into a
bitstream whose mean is the input over 400 mV. A start-up calibration logic
trims its input offset with the sense input shorted.

The first integrator is active-RC around a two-stage Miller OTA, and the
second a folded gm-C stage whose capacitors have R_z in series. A
preamplifier drives a StrongARM master latch on the rising clock edge and a
slave latch that opens on the falling edge, so the DAC switches half a period
after sampling whatever the master's regeneration time. R_z adds the direct
path that this delay calls for, without a third DAC. Two NRZ current-steering
DACs feed the slave's decision back into both integrators, and a 6-bit trim
DAC adds a current at the first integrator's summing nodes.

.. code-block:: text

    inp ─R_in─┬─[ OTA, C1 ]─ x1 ─[ gm-C, C2 + R_z ]─ x2 ─[ preamp ]─[ master ]─[ slave ]─┬─ dout
    inn ─R_in─┤  integrator 1           ▲                           clk ↑      clk ↓      │
              ├──◄ DAC1 ◄───────────────┼─────────────────────────────────────────────────┤
              └──◄ trim DAC (6 bit)     └──◄ DAC2 ◄───────────────────────────────────────┘
    vref ─[ reference: vref across 3·R_u ]─► DAC currents, bias currents, common-mode levels

    dout ──► calibration logic (cal) ──► trim[5:0]

Every figure below names the run that made it and its source: the transistor
circuit with the quantizer and DAC switches extracted from their layouts
(extracted), a transistor block on its schematic with estimated wire loads
(schematic), or the real-number model with parameters from transistor block
runs at the same corner (model).

2. Pins
=======

The pins of the modulator's top cell, alfdelta, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
   * - inp, inn
     - input
     - ±400 mV differential full scale, common mode 0.6 V
   * - vref
     - input
     - 0.6 V, sets I_ref, full scale and both integrator common modes
   * - clk
     - input
     - 64 MHz, 50% duty, the rising edge samples
   * - trim5 to trim0
     - input
     - offset-binary trim code, 0.41 mV a step at tt, a higher code adds a
       positive input
   * - dout
     - output
     - bitstream from the slave latch, 1 when the input is above the trip
       point; it settles about 0.52 periods after the rising edge

The pins of the calibration logic, cal, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - the modulator's clock
   * - rst_n
     - input
     - asynchronous reset, active low; trim goes to 32, busy and done low
   * - start
     - input
     - a rising edge starts a calibration when idle; ignored while busy
   * - dout
     - input
     - the modulator's bitstream, read on the rising edge
   * - trim[5:0]
     - output
     - code to the trim DAC, 32 until the first calibration ends
   * - busy
     - output
     - high from start to the end of the calibration
   * - done
     - output
     - high after a calibration until the next start or reset

3. Operating conditions
=======================

The modulator is specified over the conditions below. The four corners of
the sign-off combine them as listed in section 4.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Temperature
     - -40 °C
     - 27 °C
     - 105 °C
   * - Clock
     -
     - 64 MHz, 50% duty
     -
   * - Input common mode
     -
     - 0.6 V
     -
   * - vref
     -
     - 0.6 V through 1 kohm
     -
   * - Differential input
     - -400 mV
     -
     - +400 mV

4. Performance
==============

The figures below come from ``signoff run signoff/alfdelta.toml`` on commit
02e4d38, and the calibration rows from ``signoff sim signoff/alfdelta.toml
calibration --corner tt`` on commit 55240f4, whose change touched only the
calibration samples. The four corners of that run are listed first.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors, bipolars
   * - tt
     - typical
     - 1.20 V
     - 27 °C
     - typical
   * - ss_hot
     - slow
     - 1.08 V
     - 105 °C
     - worst case
   * - ss_cold
     - slow
     - 1.08 V
     - -40 °C
     - worst case
   * - ff_cold
     - fast
     - 1.32 V
     - -40 °C
     - best case

Each row of the specification is listed with its limit and its figure at
every corner where it is held. The margin is taken from the worst figure.
The model's SNDR is held at ss_hot and ss_cold by the specification and at
tt and ff_cold by a row of the project.

.. list-table::
   :header-rows: 1
   :widths: 25 11 9 9 9 9 12 16

   * - Quantity
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Margin
     - Source
   * - Mean of 256 bits against DC inputs of -50%, 0, +50% (% of full scale)
     - ≤ 2
     - 1.56
     - 0.78
     - 0.78
     - 1.56
     - 0.44
     - extracted
   * - SNDR, -6 dBFS, 93.75 kHz, 2048 cycles (dB)
     - ≥ 62
     - 66.73
     -
     -
     -
     - 4.73
     - extracted
   * - SNDR, -6 dBFS, 98.6 kHz, 2^16 cycles, 5 ps jitter, noise (dB)
     - ≥ 62
     - 65.82
     - 63.74
     - 65.08
     - 63.00
     - 1.00
     - model
   * - Supply power while converting (mW)
     - ≤ 1.2
     - 0.529
     -
     -
     -
     - 0.671
     - extracted
   * - Start-up, bias and both common modes settled (us)
     - ≤ 10
     - 2.53
     - 3.32
     - 3.63
     - 2.06
     - 6.37
     - extracted
   * - Clock-to-DAC delay change, 0.1 mV to 100 mV (% of T)
     - ≤ 2
     - 0.0000
     - 0.0006
     - 0.0000
     - 0.0000
     - 2.0
     - extracted
   * - Excess loop delay (T)
     - 0.45 to 0.60
     - 0.517 to 0.521
     - 0.526 to 0.532
     - 0.527 to 0.533
     - 0.511 to 0.515
     - 0.061
     - extracted
   * - OTA DC gain (dB)
     - ≥ 50
     - 62.3
     - 57.3
     - 61.0
     - 66.0
     - 7.3
     - schematic
   * - First integrator loop phase margin (deg)
     - ≥ 60
     - 74.3
     - 79.4
     - 75.3
     - 62.7
     - 2.7
     - schematic
   * - OTA CMFB phase margin (deg)
     - ≥ 45
     - 56.3
     - 56.8
     - 61.5
     - 53.3
     - 8.3
     - schematic
   * - gm-C CMFB phase margin (deg)
     - ≥ 45
     - 81.7
     - 82.2
     - 86.5
     - 80.0
     - 35.0
     - schematic
   * - Reference loop phase margin (deg)
     - ≥ 45
     - 83.6
     - 97.0
     - 79.8
     - 70.2
     - 25.2
     - schematic
   * - Trim step, input-referred (mV)
     - ≤ 0.5
     - 0.412
     - 0.413
     - 0.399
     - 0.420
     - 0.080
     - schematic
   * - Model delay curve against the extracted quantizer (ps)
     - ≤ 20
     - 0.22
     - 0.25
     - 0.20
     - 0.22
     - 19.8
     - model, extracted

The excess loop delay is given over the flips of the quantizer testbench at
each corner. The mismatch rows, at tt over 30 samples, are in section 6.
The rows that the design adds are listed below, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Quantity
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - SNDR of the model, as above, at tt and ff_cold (dB)
     - ≥ 62
     - 65.82
     -
     -
     - 63.00
   * - DAC1 full scale at its tail voltage in the loop (mV)
     - 396 to 404
     - 400.2
     - 401.1
     - 398.7
     - 399.8
   * - OTA output CM overshoot after a 5 uA CM step (%)
     - ≤ 25
     - 8.4
     - 9.0
     - 5.5
     - 9.9
   * - Least Vds of the OTA input pair and tail (V)
     - ≥ 0.1
     - 0.281
     - 0.282
     - 0.212
     - 0.287
   * - Least Vds of the gm-C tails (V)
     - ≥ 0.1
     - 0.404
     - 0.423
     - 0.321
     - 0.394
   * - Least Vds of the gm-C pair (V)
     - ≥ 0.1
     - 0.423
     - 0.294
     - 0.382
     - 0.543
   * - Reference current after a 1 ms supply ramp, over its steady value
     - 0.98 to 1.02
     - 0.9996
     - 0.9998
     - 0.9999
     - 0.9993
   * - Reference start from its pass gate at the supply (us)
     - ≤ 10
     - 1.80
     - 2.31
     - 2.68
     - 1.38
   * - Model replayed on transistor decisions, rms error of x2 (%)
     - ≤ 14
     - 11.6
     -
     -
     - 8.7
   * - Model replayed on transistor decisions, rms error of x1 (%)
     - ≤ 4
     - 1.14
     -
     -
     - 0.77

The stretch rows are printed and gate nothing. The model gives 63.74 dB and
65.08 dB of SNDR at ss_hot and ss_cold against 68 dB, and a dynamic range of
70.75 dB and 72.45 dB against 72 dB.

5. Conversion, power and noise
==============================

The model's SNDR against the input level at both slow corners, from the same
run, is plotted below (2^14 cycles at each level from -70 dBFS to -20 dBFS). The dynamic
range is full scale over the level at which SNDR falls to 0 dB, from the
levels at or below -20 dBFS whose SNDR is at least 6 dB.

.. image:: sndr_level.png

The output spectra of the model at both slow corners (2^16 cycles) and of the
transistor modulator at tt (2048 cycles, extracted quantizer, noise-free
transient) are plotted below.

.. image:: spectrum.png

The model's figures at every corner are listed below, from the model bench
of the same run (SNDR with noise and 5 ps of jitter over 2^16 cycles,
dynamic range from tones of -70 dBFS to -20 dBFS over 2^14 cycles).

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR
     - Dynamic range
   * - tt
     - 65.82 dB
     - 73.41 dB
   * - ss_hot
     - 63.74 dB
     - 70.75 dB
   * - ss_cold
     - 65.08 dB
     - 72.45 dB
   * - ff_cold
     - 63.00 dB
     - 72.70 dB

The RC products span 0.80 of typical at ff_cold to 1.23 at ss_hot, and R_z
was set over that spread (model description, section 8). Noise-free records
of the transistor modulator of commit 1823a13 over 8192 cycles give 67.23 dB at tt, 64.33 dB at
ss_hot and 62.27 dB at ff_cold, 2.6 dB to 3.8 dB under the model on the same
stimulus (model description, section 8.6), so the model's margin at ff_cold
is not yet carried by the transistors.

5.1 Power
---------

The modulator draws 0.529 mW at tt while converting (transistor run of the
power testbench, extracted quantizer). The calibration logic is not in that
figure. The flow's own estimate for the routed logic, with the flow's default
switching activity, is 0.60 mW at its slow corner and 0.93 mW at its fast
corner (finish report of the cal_flow bench in the same run). The logic's
clock keeps running after done while its registers hold. Its power in that
state was not estimated apart.

5.2 Noise
---------

ngspice's devices are silent in a transient, so the noise is an estimate
from ``.noise`` of the front end with DAC1 held in one state. It splits into
an additive input noise and the relative noise of DAC1's tail current, which
sets full scale and so reaches the input multiplied by the input. The table
gives both at each corner, from the model bench of the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Additive input noise
     - Additive, below 20 kHz
     - DAC1 tail, relative
   * - tt
     - 47.6 nV/√Hz
     - 104 nV/√Hz
     - 3.32·10⁻⁷ /√Hz
   * - ss_hot
     - 57.2 nV/√Hz
     - 126 nV/√Hz
     - 3.48·10⁻⁷ /√Hz
   * - ss_cold
     - 43.4 nV/√Hz
     - 92 nV/√Hz
     - 3.38·10⁻⁷ /√Hz
   * - ff_cold
     - 39.4 nV/√Hz
     - 85 nV/√Hz
     - 3.06·10⁻⁷ /√Hz

The noise budget was 43 nV/√Hz for everything, which ss_hot and tt still
exceed. What remains is R_in, DAC1's tail and CM sources with their
degeneration resistors, and the OTA's input pair (design failures, section
3.9). At a -6 dBFS tone the tail's noise is about 47 nV/√Hz at the input.
Noise and jitter together cost the model 1.8 dB at ff_cold to 4.1 dB at tt
(model description, section 8.5).


6. Calibration
==============

Calibration runs at start-up with the power stage off, so the sense input is
zero. The logic sets the trim code by successive approximation from the MSB,
deciding each bit on the sign of a sinc² sum of the bitstream, and ends with
one more measurement, because a search on the sign alone can leave a whole
LSB. The sequence after a rising edge on start is listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Step
     - Cycles
     - Action
   * - Wait
     - 1024
     - trim at 32, no decision while the modulator starts up
   * - Six trials, MSB first
     - 6 × 4352
     - each trial sets its bit, waits 256 cycles, and sums the bitstream
       (1 as +1, 0 as -1) over 4096 cycles with triangular weights; a
       positive sum clears the bit
   * - Last comparison
     - 4352
     - measures the other code of the final pair (code and code + 1) and
       keeps the code whose sum has the smaller magnitude
   * - Total
     - 31,495
     - 0.492 ms at 64 MHz from start to done; 27,142 cycles when the search
       ends at code 63, which has no neighbour

The logic is synthesisable SystemVerilog (``rtl/cal.sv``) with one clock and
an asynchronous reset, 84 flip-flops and a 24-bit signed sum.

6.1 Offset before and after calibration
---------------------------------------

Each of 30 mismatch samples at tt takes its untrimmed offset and its trim
steps from DC operating points of the transistor front end, and then the
model with those figures is calibrated by the logic in Verilator, with noise and
jitter. The offset after calibration is the sample's own offset with the
final code's trim shift. The figures below come from the calibration bench
run on commit 55240f4 (section 4).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Limit
   * - Offset before trim, sigma
     - 1.24 mV
     - reported
   * - Offset before trim, range
     - -3.37 mV to +2.44 mV
     -
   * - Untrimmed offset over the trim half-range, sigma
     - 0.095
     - ≤ 0.25
   * - Trim half-range
     - 12.52 mV to 13.46 mV
     -
   * - Trim steps
     - 0.097 mV to 0.688 mV
     -
   * - Offset after calibration, largest magnitude
     - 0.382 mV
     - ≤ 0.5 mV
   * - Offset after calibration, mean magnitude
     - 0.160 mV
     -
   * - Calibration time from reset
     - 0.492 ms in every sample
     - ≤ 1 ms

The offsets are plotted below, signed before trim and as a magnitude after
calibration.

.. image:: offset_histogram.png

6.2 Logic verification
----------------------

The self-checking testbench of the logic, around the model with the design's
nominal values, passed all 13 cases (failures 0), and the reset test counted
no unknown output (design description, section 7). The planted fault that
keeps the larger sum in the last step failed 12 cases. The routed block
times as below, from the flow of the same run.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Limit
   * - Worst setup slack, slow and fast corners, 5% derate
     - 1.442 ns
     - ≥ 0
   * - Worst hold slack, slow and fast corners, 5% derate
     - 0.128 ns
     - ≥ 0
   * - Router violations
     - 0
     - 0

7. Model
========

The real-number model and its parameters are described in the model
description. Replayed on a transistor record's decisions at tt and ff_cold,
its x2 differs from the transistors' by 11.6% and 8.7% of its rms (limit
14%) and its x1 by 1.14% and 0.77% (limit 4%). Its own delay path matches
the extracted quantizer within 0.25 ps (limit 20 ps). Its noise-free SNDR
on long transistor records is given in the model description, section 8.6. The quantizer's delay
against input, extracted and from the model's delay path, is plotted below
for every corner.

.. image:: quantizer_delay.png

8. Layout
=========

The quantizer and the DAC switch are drawn in Magic from the PDK's device
generators and extracted with capacitance only. The calibration logic is
placed and routed by the PDK's stock OpenROAD flow. Each drawn cell's
configuration ends in SIGNOFF PASS in ``.ci/run``, with no DRC error and an
LVS match. The table lists the three blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Notes
   * - quantizer
     - 2227 um²
     - 153 fF of extracted wiring
   * - dac_switch
     - 32 um²
     - 2.8 fF of extracted wiring
   * - cal
     - 226.9 um × 226.9 um die, 13,906 um² of cells
     - 1,027 cells, 84 flip-flops, 38% utilisation

.. image:: quantizer_layout.png

.. image:: dac_switch_layout.png

.. image:: cal_layout.png

The plots of sections 5 to 7 were drawn by ``make datasheet-plots`` from the
run folder of that CI run, and the layout plots by ``make plots``.
