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

DATASHEET_BODY
