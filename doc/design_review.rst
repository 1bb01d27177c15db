.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings against the plan, and their cover
.. ----------------------------------------------------------------------------

======================
alfdelta design review
======================

The plan was reviewed twice before and during the design, each time by
reviewers given only the requirements and the plan, who worked concrete cases
through it. The table below keeps each finding, how it was fixed, and the
testbench or run that shows the fix. Findings R1 to R8 came from the first
review, S1 to S5 from the second, T1 to T3 from the review of the first
whole modulator, M1 and M4 from the review of the first release that
ended in SIGNOFF PASS, and C1 to C6 from a review of its circuits and
benches. The figures given for R2 and R5
come from `signoff sim signoff/alfdelta.toml BENCH` of the ota and gmc
testbenches at every corner, on the schematics of commit f02cbac, and those
of R1 from the sign-off run of commit 02e4d38.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Case
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Covered by
   * - R1
     - A reference stacking R_ref, an nMOS follower and a pMOS diode needs
       1.21 V at ss_cold, so I_ref falls 18% and the +50% DC point reads 11%
       high.
     - high
     - An amplifier drives a pMOS pass device whose drain holds vref across
       R_ref = 3 R_u to ground. Its gate line biases the pMOS copies, and nMOS
       biases come from a mirrored copy. The pass device keeps 0.40 V of Vsd
       at ss_hot and ss_cold, with RM1 below it (C4), and full scale at the
       loop's tail voltage is 401.1 mV and 398.7 mV there (400.2 mV at tt).
     - reference testbench at ss_hot and ss_cold (pass_vsd_v,
       fullscale_loop_mv); dc_mean
   * - R2
     - With x1 at 0.6 V and ±160 mV a side, the gm-C tail is cut off at
       ss_cold and gm2 collapses on large excursions.
     - high
     - x1 sits at 0.75 V from the bias cell's vcm1 and C1 is 4 pF, so x1 swings
       ±120 mV. Input pairs use L of 1 um in weak inversion. At ss_hot and
       ss_cold the least Vds is 0.28 V and 0.21 V for the OTA pair and tail,
       0.42 V and 0.32 V for the gm-C tails, and 0.29 V and 0.38 V for the
       gm-C pair, and gm2 at the x1 extremes keeps 94% and 93% of its value
       at the centre.
     - ota and gmc testbenches at every corner (tail_vds_min_v, gm_ratio)
   * - R3
     - A sign-only binary search keeps the highest non-positive code and can
       leave up to one LSB.
     - medium
     - After the sign search the logic measures the other code of the final
       pair, compares the magnitudes of the two sinc² sums and keeps the
       smaller (one more measurement, 4352 cycles).
     - cal_logic testbench, 13 cases (cal_logic_bench); the planted fault
       that keeps the larger sum fails 12 of them; offset_after_cal over 30
       samples
   * - R4
     - A decision window opening 256 cycles after reset sees the start-up
       transient and clears the MSB wrongly.
     - medium
     - The logic waits 1024 cycles after start before its first settling
       window.
     - cal_logic testbench, slow-start case (the bitstream held at 1 for 640
       cycles after start, the final code still the best); startup row
   * - R5
     - An OTA aimed at 55 dB at tt lands near 50.5 dB at ss_hot.
     - medium
     - The OTA is designed for 60 dB at tt. It gives 62.0 dB at tt,
       57.3 dB at ss_hot and 60.5 dB at ss_cold.
     - ota testbench at ss_hot
   * - R6
     - A component table realising the exact coefficients gives about 63 dB
       at ff_cold.
     - low
     - The loop is built for k = 1.1: R_z = 12.9 kohm, C2 = 1 pF,
       I2 = 2.8 uA, C1 = 4 pF.
     - design section 2; sndr at ss_hot and ss_cold, sndr_every_corner at
       tt and ff_cold (model bench at every corner). The model gave 59.8 dB
       at ff_cold on this table, below the estimate, and the loop was
       retuned (C1).
   * - R7
     - A calibration sample run on the transistor modulator costs 25 CPU
       minutes, 750 for 30 samples.
     - medium
     - Each sample takes its offset from DC operating points and its trim
       steps from one DC sweep of the 64 codes (about 3 s), then the model
       with that sample's figures is calibrated by the logic in Verilator. A
       sample takes 18 to 21 s with the model's block runs (CI run of commit
       5b4a7f0). The samples' DAC ramps come from flips at 30 mV to
       100 mV, and a point whose DAC current does not turn fails; a copy
       of commit 4c3dba1 with 10 mV put back failed sample 18 in
       ``signoff sim signoff/alfdelta.toml calibration --corner tt``
       (design failures, section 7.15).
     - calibration bench (trim_range, offset_after_cal, cal_time); its time
       in the CI log
   * - R8
     - The noise budget left out the DAC1 tail, small CM sources and the
       reference noise carried by the tail.
     - low
     - DAC1 tail and CM sources are 40 to 60 um² with 0.3 V of rppd
       degeneration, and every bias line is filtered at 0.8 MHz. The DAC2 CM
       sources are undegenerated because x2 peaks near 0.75 V. Their noise
       reaches the input divided by the first integrator's gain. The fix
       fell short: the bias filter's own 200 kohm resistor puts about
       5·10⁻⁷/√Hz of relative noise on DAC1's tail, and the input noise is
       52 nV/√Hz to 63 nV/√Hz besides it, against the 43 nV/√Hz budget
       (design failures, section 7.3).
     - model bench with noise from .noise (sndr at ss_hot and ss_cold)
   * - S1
     - The unfolded gm-C pair has its drain (x2) below its source at the x1
       peak, so the stage clips, with 40 mV left at ss_cold.
     - high
     - The gm-C stage is folded through pMOS cascodes, so the pair's drains
       sit near the supply.
     - gmc testbench at every corner (pair_vds_min_v over the combined x1 and
       x2 swing)
   * - S2
     - No configuration checks DRC or LVS of the drawn quantizer and DAC
       switch, so a layout that cannot be made would pass.
     - high
     - The quantizer and DAC switch are drawn in Magic, and each has a
       configuration of kind analog with DRC, LVS, extracted capacitance and
       one row on its own testbench. The modulator configuration simulates
       both extracted cells.
     - signoff/quantizer.toml and signoff/dac_switch.toml; the planted
       layout fault (a crossed StrongARM wire), caught by LVS
   * - S3
     - A reference amplifier biased from I_ref can stay at zero current on a
       slow supply ramp.
     - high
     - The amplifier's tail comes from a 150 kohm rppd to the supply,
       independent of I_ref.
     - reference testbench (slow_start_ua after a 1 ms ramp, zero_start_us
       from pg forced to the supply); startup
   * - S4
     - Jitter on the sampling edge alone leaves the DAC edges clean, so the
       model misses the DAC charge error.
     - medium
     - The model puts independent 5 ps rms jitter on both clock edges and
       times its DAC from the jittered falling edge (model description,
       section 2).
     - model bench (sndr at ss_hot and ss_cold)
   * - S5
     - The only agreement row compares the model's delay curve with its own
       source, so a model missing R_z or the gm-C clipping still passes.
     - medium
     - The model is held to a transistor record of its own bench by replay
       (M1 below). The sine record was not used, because testbenches share
       no results and a second long transistor record would double the
       longest run of CI. The model's own delay path is checked at inputs
       on and between its fitted points (M4 below).
     - agreement bench (model_agreement, model_agreement_x1); model_delay
       bench at every corner (model_delay); the planted R_z fault
   * - T1
     - Long modulator runs stop in ngspice with a time step too small, about
       one run of 400 cycles in four at tt and ss_cold, so a row can go
       unmeasured at random.
     - high
     - The StrongARM tail and the NAND stack nodes of the quantizer, which
       floated while the latch precharged, each have a 40 nA bleeder, and the
       configuration allows 500 Newton iterations. The modulator testbenches
       keep their 1 ns step limit, and the clocks of dc_mean, power and
       startup have breakpoints through the master latch's regeneration,
       which cleared the stops that the extracted quantizer brought back at
       ss_cold. 48 of 48 census runs of 384 cycles completed with the
       bleeders, and 8 of 8 at ss_cold with the breakpoints and the
       extracted cells (design failures, sections 6.5 and 6.6).
     - the long runs of every sign-off run; the census in design failures,
       section 6.5
   * - T2
     - At reltol=1e-4 the 2176-cycle sine record alone takes about 49 minutes,
       past the 45 minutes that CI may take.
     - medium
     - The configuration runs at reltol=1e-3, and the sine record at
       reltol=5e-4, which keeps its SNDR within 0.6 dB of a run at 1e-4
       (design failures, section 6.6). The configurations run side by side,
       so the drawn cells take cores that the sine record leaves idle. With
       the model, calibration and logic benches, the whole .ci/run of commit
       038022d took 45.7 minutes on 8 cores. The model and logic benches now
       run their independent runs side by side, and the model at tt and
       ff_cold left CI for a make target; the whole .ci/run of commit
       1bb9e03 took 38 minutes (sign-off of the modulator 1931 s, its
       faults 342 s). A later machine may have two cores, so CI is held to
       150 CPU-minutes, user and system time of the whole .ci/run, against
       210 at commit 746b402. The model solves each interval with its inputs
       moving linearly and computes each exponential once, which made it 1.7
       times faster. The quantizer's trip search covers ±10 mV in 11 trials
       for the same 10 uV (a copy with a ±1 mV window showed that a trip at
       the window's edge voids the run), the delay curve without the search
       flips both ways in one run, the step run is 16 ns at a 20 ps limit,
       dc_mean settles 32 cycles, startup reads its final values from 10 us
       to 11 us, and the range sweep starts at -70 dBFS, the first level
       that can enter its fit. The whole .ci/run of commit a6cda02 took 23.4
       minutes and 153.4 CPU-minutes on 8 cores, and of commit b7f46ca 23.0
       minutes and 148.7 CPU-minutes; two runs of commit 6af051a took 163
       and 172 CPU-minutes. Icarus ran the model at about 0.8 ms a cycle,
       most of it in its run-time's type checks on each real variable read,
       so the model's testbenches are now compiled by Verilator, once, in
       ``make model``, and run 150 times faster with the same bits (the
       model draws its noise and jitter from the standard's generator
       written out, and a unit test holds the build to Icarus). The whole
       .ci/run of commit 5b4a7f0 took 20.1 minutes and 120.3 CPU-minutes on
       8 cores, with the same 166 figures as commit 9969c1a.
     - CI time in the closing note of each landing
   * - T3
     - Every leaf schematic was a grid of devices joined by net labels, so its
       topology could not be read from the drawing, and four cells gave no
       reason for their sizes.
     - medium
     - All six leaf cells are redrawn with wires in signal-flow order, the
       differential halves mirrored, and a reason beside each device or
       matched group. tools/netlist_compare.py found the same circuit in the
       old and new netlist of each cell (38, 48, 78, 3, 46 and 33 devices for
       ota, gmc, quantizer, dac_switch, bias and trim_dac), and the ota, gmc,
       quantizer, reference and trim testbenches gave the same figures at tt
       before and after.
     - the comparison, run once on the redraw
   * - M1
     - The agreement row, the rms of x2 at a DC input, passes R_z at 0.65 of
       its value (-0.8%) while the model's SNDR falls by 6 dB.
     - high
     - The model is replayed on a transistor record's decisions and set to
       its states every 8 cycles, and x1 and x2 at each sampling edge are
       held to the transistors' at tt and ff_cold, within 4% and 14%
       (model description, section 4). The replay found the OTA's dip after
       each DAC edge and the DAC current's tail, which the model now carries
       (design failures, sections 7.5 and 7.6). R_z at 0.65 and the gm-C
       table 20% high, planted by hand in copies of commit 4147735
       (tests/faults/model_rz_low.patch and model_gm_high.patch), each
       failed model_agreement in ``signoff sim signoff/alfdelta.toml
       agreement --corner tt,ff_cold``: 17.4% and 12.6%, and 53.6% and
       28.4%, against 11.1% and 9.2% unpatched. Long records then showed
       DAC1 switching later in the loop than in the quantizer testbench, by
       up to 58 ps at ss_hot, so the step run now lets the quantizer drive
       DAC1 from the top cell's own bias, and the model takes DAC1's lag on
       each side from it (design failures, section 7.11). A copy of the
       sources of commit 463e8de with the step run's second decision on the
       same side as its first (tests/faults/step_one_side.patch) stopped the
       model bench in ``signoff sim signoff/alfdelta.toml model --corner
       tt``: "the step run's DAC state crosses zero 1 times, not twice".
     - agreement bench (model_agreement, model_agreement_x1); the model
       bench's step run at every corner
   * - M4
     - model_delay compares a Python copy of the model's interpolation with
       points of the same ngspice run, so the model's own delay path is never
       run.
     - medium
     - The model_delay bench runs the model with x2 held at each input on
       both sides of the trip point, fitted and between, and compares the
       time from its sampling edge to its DAC ramp's centre with the
       extracted quantizer's delay. Planted by hand in copies of commit
       4147735 and run with ``signoff sim signoff/alfdelta.toml model_delay
       --corner tt,ss_hot``: the negative side's table read without its sign
       (tests/faults/model_delay_log_sign.patch) gave 438 ps and 539 ps, and
       the ramp started half its length late (model_ramp_sign.patch) 75 ps
       and 199 ps, both failing the 20 ps row. A lookup of the other side's
       table (model_delay_sides.patch) gave 7.6 ps and 11.3 ps and passes,
       because the two sides of the extracted curve differ by at most 17 ps.
     - model_delay bench at every corner (model_delay)
   * - C1
     - The loop was designed for a delay of 0.55 T with k = 1.1 and without
       the pole of R_z and the x2 node capacitance, while the built delay is
       0.518 T to 0.535 T. The model gave 59.9 dB at ff_cold.
     - high
     - The exact design for the built delay with the pole was redone
       (tools/loop_design.py), and R_z was set on the model over the four
       corners and a common RC scale of 0.78 to 1.25: 17.3 kohm at tt, τz and
       β 1.2 and 1.1 times the exact values (model description, section 8;
       design, section 2). A copy of commit 26bfd57 with R_z back at
       12.8 kohm (tests/faults/loop_rz_before.patch) gave 59.44 dB at ff_cold
       in ``signoff sim signoff/alfdelta.toml model --corner ff_cold``, under
       the 62 dB of the sndr_every_corner row.
     - model bench at every corner (sndr, sndr_every_corner); the RC-scale
       plot of the model description, section 8.4
   * - C2
     - The ota bench took the common-mode loop gain as sense/(vcm - sense),
       but vcm drives four gates (M15, the cascodes M9 and M10, and M21), so
       at ff_cold the curve was a flat 21.9 dB with a spike at 4 MHz and a
       phase jump of 100°.
     - high
     - The bench breaks the loop at cmfb, between the CMFB amplifier's diode
       M17 and the gates of M5 and M6 that it drives, in a copy of the
       netlist cut by tools/split_net.py (a unit test holds the rest of the
       network to the built one), and reads the margin by double injection.
       A 5 uA common-mode step into each x1 node runs beside it, and a
       project row holds its overshoot to 25%. The broken loop has poles in
       the right half plane, so the step is the proof of a settling loop.
       Read this way, the OTA of commit 4afd35b had 24.0° to 34.4° of margin
       and overshot by 31% to 46%, where the bench before gave 56.3° to
       63.1°. A 1 pF capacitor on vcm (C13) now keeps the output common
       mode off M15, the sense resistors are rhigh, the CMFB pair is
       10/1 um with 55 fF bypasses, and the CMFB loads carry 50 mV of
       degeneration. That gives 53.3° to 61.5° and 5.5% to 9.9% of
       overshoot (``signoff sim signoff/alfdelta.toml ota --corner
       tt,ss_hot,ss_cold,ff_cold`` on commit 1159778; the OTA of commit
       4afd35b was read in a copy under both benches). A copy of commit
       1823a13 with C13 deleted and C3 and C4 at 1 um a side
       (tests/faults/ota_cm_no_compensation.patch) gave 18.8° and 57%
       overshoot at ss_hot and 94% without settling at ff_cold.
     - ota bench at every corner (ota_cm_stability, ota_cm_step)
   * - C3
     - The startup bench took as settled the last entry into 1% of the run's
       own final average, so a state stuck at a rail passes early, and vref
       and the input common mode stood at 0.6 V from time zero.
     - medium
     - The bench compares the final bias current and both common modes with
       an operating point of the circuit at full supply, within 1% for the
       current and 5 mV for each common mode, and vref, the inputs and the
       trim code's high bit ramp with the supply. A run that never settles
       goes on to 1000 us, so its figure fails the row (design failures,
       section 6.7). A copy of commit 1823a13 whose reference amplifier takes
       its tail from the reference current in place of RA1
       (tests/faults/startup_no_start_path.patch) kept no reference current
       and x2's common mode at 39 mV, and gave 1000 us in ``signoff sim
       signoff/alfdelta.toml startup --corner ss_cold``. The bench of commit
       4afd35b gave 10.65 us on the same copy, over the 10 us limit only by
       how long the dead state took to stop moving.
     - startup row at every corner
   * - C4
     - The reference bench holds DAC1's tail at 0.58 V, while in the running
       loop it sits at 0.44 V at ss_cold, where the current is 1.2% lower and
       the tail device is 40 mV from its knee.
     - medium
     - Both mirrors of DAC1's tail now copy at matched drain voltages: a
       replica switch MR1 holds the MN1 diode's drain at the tail's
       voltage, and RM1 lowers the pass device's drain to that of its copy
       MC1. Before, MT1 copied MN1 at 0.15 V of Vds against 0.42 V, and MC1
       copied MP1 at 0.37 V of Vsd against 0.48 V. RF1 went to 16 kohm with
       6.3 pF to hold the tail's noise. The reference bench drives the real
       switch pair from a second bias cell and prints fullscale_loop_mv,
       which agreed within 0.2 mV with dc_mean decks at zero input probed
       outside CI, and the full_scale_in_loop row holds it within 1% of
       400 mV. In-loop full scale went from 388.2 mV to 397.9 mV to 398.6 mV
       to 400.9 mV over the corners (design failures, section 7.14). A copy
       of commit 9d15b7f with the old mirror
       (tests/faults/full_scale_before.patch) gave 388.19 mV at ss_cold and
       393.53 mV at ss_hot in ``signoff sim signoff/alfdelta.toml reference
       --corner tt,ss_hot,ss_cold,ff_cold``, missing the row.
     - reference bench at every corner (full_scale_in_loop); dc_mean
   * - C5
     - The gmc bench returned DAC2's current to x2 through an ideal
       current-controlled source, and probed the common-mode loop across
       R4, so neither injection saw the built loop.
     - medium
     - The bench drives the gm-C stage from the bias cell's DAC2 tail and
       CM sources with dout held, and a slow servo on x1 holds x2 at its
       centre in place of the ideal source. The CM probe sits in series with
       R4. Its figures at tt are 41.3 dB of gain and 81.6° of CM margin. A
       copy of commit 1823a13 with R4 drawn 2 mm long
       (tests/faults/gmc_r4_length_unit.patch) leaves a CM loop gain that
       never crosses 0 dB, so no margin is read, and a copy with DAC2's
       tail and CM sources four times their size (dac2_fourfold.patch)
       gives -15.7 dB of gain and no CM margin; both fail
       gmc_cm_stability in ``signoff sim signoff/alfdelta.toml gmc --corner
       tt``. With the bench of commit 4afd35b the same copies passed, at
       75.8° and 82.6°.
     - gmc bench at every corner (gmc_cm_stability, gmc_tail_headroom,
       gmc_pair_headroom)
   * - C6
     - Noise and jitter cost 2.8 dB to 4.2 dB, most of it the thermal noise
       of the bias filter's 200 kohm resistors on DAC1's tail.
     - medium
     - The filters on the mirror gates and DAC1's tail gate are 16 kohm
       with 6.3 pF and 20 kohm with 5 pF, which take the tail's relative
       noise from 5.0·10⁻⁷/√Hz to 3.1·10⁻⁷/√Hz to 3.5·10⁻⁷/√Hz, and the
       reference loop's margin at ff_cold from 61° to 70°. The OTA's CMFB
       loads carry 50 mV of degeneration, which took the additive noise at
       ss_hot from 63.2 nV/√Hz to 57.2 nV/√Hz (design failures, section
       3.9). Noise and jitter still cost 1.8 dB to 4.1 dB against the
       1.5 dB asked, and the additive noise is over the 43 nV/√Hz budget
       at tt and ss_hot (model description, section 8.5); both stay in
       signoff/pending.
     - model bench (noise_v and gain_noise printed at every corner);
       reference bench (reference_stability)
