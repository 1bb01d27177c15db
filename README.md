# alfdelta

alfdelta is the current-sense ADC front end of a power-management chip: a
second-order, single-bit, continuous-time delta-sigma modulator in IHP SG13G2
with 1.2 V sg13_lv devices. It samples at 64 MHz with an oversampling ratio of
64, so its band is 500 kHz, and converts ±400 mV differential from a supply of
1.08 V to 1.32 V over -40 °C to 105 °C.

A preamplifier drives a master latch on the rising clock edge and a slave latch
on the falling edge. The slave fixes the excess loop delay near half a clock
period whatever the master's regeneration time, so the feedback charge no
longer depends on how close the quantizer input is to zero. The loop is
retuned for that delay by a resistor R_z in series with each gm-C capacitor,
which gives the direct path without a third DAC.

```
 inp ─R_in─┬─[ OTA, C1 ]─ x1 ─[ gm-C, C2 + R_z ]─ x2 ─[ preamp ]─[ master ]─[ slave ]─┬─ dout
 inn ─R_in─┤  integrator 1           ▲                           clk ↑      clk ↓      │
           ├──◄ DAC1 ◄───────────────┼─────────────────────────────────────────────────┤
           └──◄ trim DAC (6 bit)     └──◄ DAC2 ◄───────────────────────────────────────┘
 vref ─[ reference: vref across 3·R_u ]─► DAC currents, bias currents, common-mode levels
```

## 1. Results

The figures below come from `signoff run signoff/alfdelta.toml` on commit
02e4d38, at the four corners of the configuration (tt, ss_hot, ss_cold,
ff_cold), and the calibration rows from the calibration bench on commit
55240f4, whose change touched only the calibration samples. The closing
`.ci/run` of this landing, in a fresh clone, gave the same figures (see the
closing note of the landing for its time). The
quantizer and both DAC switches were simulated from their extracted layouts,
and the OTA, gm-C stage, bias cell and trim DAC from their schematics with
estimated wire loads. Model figures come from the real-number model with
parameters from transistor block runs at the same corner. Each figure is the
worst over the row's corners and points. The datasheet (`doc/datasheet.rst`)
gives every corner.

| row | limit | worst figure | corners | source |
|---|---|---|---|---|
| mean of 256 bits, DC at -50%, 0, +50% | within 2% of full scale | 1.56% (tt, -50%) | all | extracted quantizer |
| SNDR, -6 dBFS tone at 93.75 kHz, 2048 cycles | at least 62 dB | 66.7 dB | tt | extracted quantizer |
| SNDR, -6 dBFS tone at 98.6 kHz, 2^16 cycles, 5 ps jitter, noise from .noise | at least 62 dB | 63.74 dB (ss_hot) | ss_hot, ss_cold | model |
| supply power while converting | at most 1.2 mW | 0.529 mW | tt | extracted quantizer |
| start-up, bias and both common modes settled | at most 10 us | 3.63 us (ss_cold) | all | extracted quantizer |
| clock-to-DAC delay change, 0.1 mV to 100 mV | at most 2% of T | 0.0006% (ss_hot) | all | extracted |
| excess loop delay | 0.45 to 0.60 T | 0.511 to 0.533 T | all | extracted |
| OTA DC gain | at least 50 dB | 57.3 dB (ss_hot) | all | schematic |
| first integrator loop phase margin | at least 60° | 62.7° (ff_cold) | all | schematic |
| OTA CMFB phase margin | at least 45° | 53.3° (ff_cold) | all | schematic |
| gm-C CMFB phase margin | at least 45° | 80.0° (ff_cold) | all | schematic |
| reference loop phase margin | at least 45° | 70.2° (ff_cold) | all | schematic |
| trim DAC step, input-referred | at most 0.5 mV | 0.420 mV (ff_cold) | all | schematic |
| untrimmed offset over the trim half-range, sigma of 30 mismatch samples | at most 0.25 | 0.095 (offset sigma 1.24 mV) | tt | extracted quantizer |
| offset after calibration, 30 samples | at most 0.5 mV | 0.382 mV | tt | model with transistor offsets and trim steps |
| calibration finished after reset | at most 1 ms | 0.492 ms | tt | model and logic in Verilator |
| model delay curve against the extracted quantizer | within 20 ps | 0.25 ps (ss_hot) | all | model, extracted |
| calibration logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | one run | logic around the model |
| calibration logic slack, slow and fast corners, 5% derate | setup and hold at least 0 | 1.442 ns, 0.128 ns | one run | routed block |
| router violations | 0 | 0 | one run | routed block |

The stretch rows gate nothing: the model gives 63.74 dB of SNDR against 68 dB
and 70.75 dB of dynamic range against 72 dB at ss_hot. The project adds rows
for the design review's cases. The model's SNDR at tt and ff_cold is 65.82 dB
and 63.00 dB (at least 62 dB). DAC1's full scale at the tail voltage that
the loop gives it is 398.7 mV to 401.1 mV (within 1% of 400 mV). The OTA's
output common mode overshoots a 5 uA step by 9.9% at most (limit 25%). The
least Vds of the OTA input pair is 0.21 V (ss_cold), of the gm-C tails
0.32 V (ss_cold) and of the gm-C pair over the combined x1 and x2 swing
0.29 V (ss_hot), against 0.1 V. After a 1 ms supply ramp the reference
current is within 0.07% of its steady value, and from its pass gate forced
to the supply it reaches 80% in 2.7 us at most. Replayed on the decisions of
a transistor record at tt and ff_cold, the model's x2 differs from the
transistors' by 11.6% of its rms at most (limit 14%) and its x1 by 1.14%
(limit 4%). `signoff/pending` holds the project's own open items: the
model's noise-free SNDR stands 2.6 dB to 3.8 dB above the transistors' on
long records, where within 1 dB was asked; noise and jitter cost 1.8 dB to
4.1 dB against 1.5 dB; the additive input noise is over its budget at tt and
ss_hot; and the model's SNDR is under the aim of 64 dB at ss_hot and
ff_cold. The three planted faults of the modulator configuration (a
reference compensation digit, a tenfold R_z, a sign slip in the logic's last
comparison) were all caught.

The drawn cells have configurations of their own, `signoff/quantizer.toml`
and `signoff/dac_switch.toml`, which ended in SIGNOFF PASS in the closing
`.ci/run`:
no DRC error, an LVS match, and their own rows at the four corners (design,
section 6). Every long modulator run of the sign-off ran to its end. The sine
record at tt took 181269 time points. Block testbenches at crossed corners
are in `doc/corners.rst`.

## 2. Use

Two commands do all of the set-up and work on a fresh machine with the tools
of section 3. The first runs the modulator converting a -6 dBFS tone at the
typical corner and prints its SNDR and supply power. The second runs the unit
tests and then `signoff run` on every configuration in `signoff/`, which is
the test command that CI calls.

```
make demo
make check
```

`make demo` takes about 25 minutes on one core for the whole record. The
transistor benches can be run one at a time while designing, for example
`signoff sim signoff/alfdelta.toml ota --corner ss_hot`. The model's benches run
the simulators that `make model` builds in `build/model/`, so run it after a
change to the model, its testbenches or the logic.

`tools/loop_study.py` runs the model on changed parameter files (a group of
another corner's values, or a common RC scale), and `tools/loop_design.py`
gives the exact loop coefficients for a delay and an x2 node pole; both are
for design work outside CI. After a sign-off run, `make datasheet-plots` draws the plots of the model's
spectrum, SNDR against level, quantizer delay and offsets into `doc/` from
`build/signoff/alfdelta`. Another run folder is given with `RUN=`. Each plot
names its run folder in a footnote.

## 3. Tools

The project needs these tools, which it does not install itself:

| tool | use |
|---|---|
| `signoff` | the sign-off command; `signoff help` describes it |
| ngspice 45 | every transistor bench |
| Verilator 5 | the real-number model with its testbenches, and the calibration logic in the calibration bench (`make model`) |
| Icarus Verilog 13 | the calibration logic's own testbench, which checks four-state values, and a unit test that holds the model's Verilator build to Icarus |
| xschem | netlists the leaf cells with the PDK's xschemrc |
| IHP SG13G2 PDK under `$PDK_ROOT` | models and xschem symbols |
| Python 3 with NumPy and pytest | spectrum and bit-mean measurements, unit tests (`make deps` installs both) |
| matplotlib | the datasheet plots (`make datasheet-plots` installs it) |
| Magic 8.3 | draws the quantizer and DAC switch from `layout/` with the PDK's magicrc, and extracts them for `signoff` |
| KLayout with its Python module | the PDK's DRC deck inside `signoff`, and the layout plots of `make plots` |
| netgen | LVS inside `signoff` |
| OpenROAD flow scripts under `$FLOW_HOME`, with Yosys, OpenROAD and OpenSTA | the calibration logic from RTL to a routed layout, and its timing (`make flow`) |

`signoff` judges every row of the specification against the benches of
`signoff/alfdelta.toml`. Only a last line of `SIGNOFF PASS` is signed off. A
last line of `SIGNOFF OPEN` means that everything that failed stands on the
pending list, `signoff/pending`, which CI prints first.

## 4. Contents

The repository holds the sources below. Netlists, runs and reports are built
under `build/`.

| path | content |
|---|---|
| `xschem/` | leaf cells: `ota`, `gmc`, `quantizer`, `dac_switch`, `bias`, `trim_dac` |
| `layout/` | Magic scripts that draw `quantizer` and `dac_switch` (`make layout`) |
| `spice/` | `integrator1` and the top level `alfdelta` |
| `model/` | `alfdelta_model.sv`, the real-number model of the loop |
| `rtl/` | `cal.sv`, the start-up calibration logic |
| `flow/` | ORFS settings and timing constraints of the calibration logic, and `cal_flow.sh`, which runs the flow and times the routed block at the slow and fast corners |
| `benches/` | ngspice testbenches, one for each figure of the specification; the model's block runs (`blocks/`) and delay curve; SystemVerilog testbenches of the model (a tone, the replay of a transistor record, the delay path) and of the logic |
| `tools/` | bitstream measurements: `spectrum.py` (Hann-windowed SNDR), `dc_mean.py`; `calibration.py` (offset and trim steps of each mismatch sample), `blocks.py` and `quantizer_curve.py` (model parameters from block runs), `model.py` (the model, its delay path, its agreement and the calibration of each sample), `replay.py` (the model driven by a transistor record's decisions), `long_record.sh` and `records.py` (long transistor sine records against the model, outside CI), `cal_logic.py` (the logic's testbench), `netlist_compare.py` (same circuit in two netlists of a cell), `cal_flow.py` (slack and router figures of the calibration flow), `plot_layout.py` (layout plots), `plot_datasheet.py` (datasheet plots from a sign-off run) |
| `tests/` | unit tests of the measurements, the model's nominal values for the logic testbench in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the modulator and the two drawn cells, the locked limits and the pending list; `crossed/` holds the crossed corners, run outside CI |
| `doc/` | datasheet, design description, model description, design review, design failures, crossed corners, plots |
