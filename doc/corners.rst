.. ----------------------------------------------------------------------------
.. corners.rst  Block testbenches at crossed corners
.. ----------------------------------------------------------------------------

==========================
alfdelta crossed corners
==========================

1. Crossings
============

The sign-off corners (tt, ss_hot, ss_cold, ff_cold) pair slow devices with
low supply and worst-case passives, and fast devices with high supply, cold
and best-case passives. The specification's ranges (1.08 V to 1.32 V, -40 °C
to 105 °C, every process and passive corner of the PDK) allow other
crossings, so each block's shortest testbench was also run once at the nine
crossings below. They are not part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_lo
     - ss
     - 1.08 V
     - -40 °C
     - wcs
   * - ss_cold_hi
     - ss
     - 1.32 V
     - -40 °C
     - wcs
   * - ff_hot_lo
     - ff
     - 1.08 V
     - 105 °C
     - bcs
   * - sf_cold, sf_hot
     - sf
     - 1.20 V
     - -40 °C, 105 °C
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.20 V
     - -40 °C, 105 °C
     - typical
   * - ss_hot_rc_bcs
     - ss
     - 1.08 V
     - 105 °C
     - bcs
   * - ff_cold_rc_wcs
     - ff
     - 1.32 V
     - -40 °C
     - wcs

The crossings are the corners of ``signoff/crossed/crossed.toml``, which
lists the block testbenches of the modulator configuration and no rows. Each
testbench was run at every crossing with

::

   signoff sim signoff/crossed/crossed.toml BENCH

for BENCH in ota, gmc, reference, trim and quantizer. The runs were made on
the schematics of commit f02cbac (bleeders in the quantizer, degenerated
gm-C CM sensing), with estimated wire loads.

2. Results
==========

The table gives each block's figures at tt and at every crossing. The limits
in the header are the specification's, or the project's own rows for the
headroom and reference start-up figures. The quantizer testbench holds the
bias cell and both DAC switches, so it covers dac_switch too.

.. list-table::
   :header-rows: 1

   * - Crossing
     - OTA gain (≥ 50 dB)
     - OTA PM (≥ 60°)
     - OTA CM PM (≥ 45°)
     - OTA tail Vds (≥ 0.1 V)
     - gm-C CM PM (≥ 45°)
     - gm-C tail Vds (≥ 0.1 V)
     - gm-C pair Vds (≥ 0.1 V)
     - Reference PM (≥ 45°)
     - Slow start (0.98 to 1.02)
     - Zero start (≤ 10 us)
     - Trim LSB (≤ 0.5 mV)
     - Delay change (≤ 2% T)
     - Loop delay (0.45 to 0.60 T)
   * - tt
     - 62.0
     - 74.1
     - 57.3
     - 0.28
     - 77.4
     - 0.40
     - 0.42
     - 70.8
     - 0.9992
     - 2.8
     - 0.410
     - 0.004
     - 0.515 to 0.521
   * - ss_cold_lo
     - 60.5
     - 75.4
     - 63.1
     - 0.21
     - 81.6
     - 0.32
     - 0.38
     - 69.3
     - 0.9997
     - 3.4
     - 0.397
     - 0.000
     - 0.522 to 0.530
   * - ss_cold_hi
     - 66.2
     - 74.4
     - 63.2
     - 0.22
     - 80.8
     - 0.33
     - 0.61
     - 65.8
     - 0.9997
     - 3.3
     - 0.395
     - 0.004
     - 0.514 to 0.521
   * - ff_hot_lo
     - 56.9
     - 69.5
     - 51.5
     - 0.33
     - 73.5
     - 0.49
     - 0.23
     - 75.3
     - 0.9981
     - 2.3
     - 0.475
     - 0.004
     - 0.514 to 0.520
   * - sf_cold
     - 63.7
     - 70.0
     - 59.4
     - 0.23
     - 78.5
     - 0.34
     - 0.48
     - 65.7
     - 0.9991
     - 2.9
     - 0.405
     - 0.001
     - 0.514 to 0.520
   * - sf_hot
     - 60.7
     - 75.5
     - 54.9
     - 0.30
     - 75.8
     - 0.44
     - 0.39
     - 75.8
     - 0.9986
     - 2.6
     - 0.419
     - 0.007
     - 0.514 to 0.521
   * - fs_cold
     - 63.1
     - 68.0
     - 60.7
     - 0.27
     - 79.1
     - 0.38
     - 0.44
     - 64.9
     - 0.9996
     - 2.9
     - 0.408
     - 0.004
     - 0.515 to 0.521
   * - fs_hot
     - 60.1
     - 74.8
     - 55.8
     - 0.34
     - 75.8
     - 0.48
     - 0.36
     - 75.3
     - 0.9994
     - 2.7
     - 0.446
     - 0.049
     - 0.517 to 0.521
   * - ss_hot_rc_bcs
     - 56.6
     - 70.3
     - 49.9
     - 0.27
     - 73.2
     - 0.42
     - 0.30
     - 77.4
     - 0.9997
     - 2.4
     - 0.406
     - 0.006
     - 0.523 to 0.528
   * - ff_cold_rc_wcs
     - 66.3
     - 67.0
     - 64.8
     - 0.29
     - 80.5
     - 0.40
     - 0.54
     - 62.7
     - 0.9985
     - 3.2
     - 0.422
     - 0.002
     - 0.510 to 0.515

Every block works and meets its rows at every crossing. The narrowest
margins are the OTA CM phase margin at ss_hot_rc_bcs (49.9° against 45°),
where the slow devices meet the best-case passives, and the trim LSB at
ff_hot_lo (0.475 mV against 0.5 mV), where the trim DAC's reference current is
highest (1.19 uA against 1.07 uA at tt in the reference testbench). The least gm-C
pair headroom (0.23 V) is also at ff_hot_lo.

The modulator testbenches (dc_mean, sine, power and startup) were not run at
the crossings.
