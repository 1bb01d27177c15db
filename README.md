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

The figures below come from the `signoff run signoff/alfdelta.toml` that
`.ci/run` made in a fresh clone of commit e6f44c6, at the four corners of the
configuration (tt, ss_hot, ss_cold, ff_cold), and ended in SIGNOFF OPEN after
32 minutes on 8 cores. `signoff sim` runs of the same benches on the same
sources gave the same figures and the same stops. Every block was simulated
from its schematic netlist with estimated wire loads, and the model is not
built yet. Each figure is the worst over the row's corners and points.

| row | limit | worst figure | corners | source |
|---|---|---|---|---|
| mean of 256 bits, DC at -50%, 0, +50% | within 2% of full scale | 1.56% (ss_cold, -50%) in 9 of 12 runs; 3 stopped in ngspice | all | schematic |
| SNDR, -6 dBFS tone at 93.75 kHz, 2048 cycles | at least 62 dB | 66.3 dB | tt | schematic |
| supply power while converting | at most 1.2 mW | 0.525 mW | tt | schematic |
| start-up, bias and both common modes settled | at most 10 us | 11.5 us (ff_cold), not met; ss_cold stopped in ngspice | all | schematic |
| clock-to-DAC delay change, 0.1 mV to 100 mV | at most 2% of T | 0.0006% (ss_hot) | all | extracted |
| excess loop delay | 0.45 to 0.60 T | 0.511 to 0.533 T | all | extracted |
| OTA DC gain | at least 50 dB | 57.3 dB (ss_hot) | all | schematic |
| first integrator loop phase margin | at least 60° | 62.8° (ff_cold) | all | schematic |
| OTA CMFB phase margin | at least 45° | 56.3° (ff_cold) | all | schematic |
| gm-C CMFB phase margin | at least 45° | 69.2° (ff_cold) | all | schematic |
| reference loop phase margin | at least 45° | 61.3° (ff_cold) | all | schematic |
| trim DAC step, input-referred | at most 0.5 mV | 0.418 mV (ff_cold) | all | schematic |
| untrimmed offset over the trim half-range, sigma of 30 mismatch samples | at most 0.25 | 0.105, offset sigma 1.37 mV (`signoff sim signoff/alfdelta.toml calibration --corner tt`, later than the CI run) | tt | schematic |
| offset after calibration, calibration time, model SNDR, model delay, calibration logic | | not built yet | | |

The project adds rows for the design review's cases. The least Vds of the OTA
input pair is 0.21 V (ss_cold), of the gm-C tails 0.32 V (ss_cold) and of the
gm-C pair over the combined x1 and x2 swing 0.30 V (ss_hot), against 0.1 V.
After a 1 ms supply ramp the reference current is within 0.13% of its steady
value, and from its pass gate forced to the supply it reaches 80% in 3.4 us
at most. Unmet rows and parts not built yet stand in `signoff/pending`.

The quantizer and DAC switch are now drawn and every bench simulates their
extracted netlists, so the two quantizer rows above come from `signoff sim`
runs of the quantizer bench on the extracted cells (doc/design.rst, section
6), while the other rows are still those of the schematic run.

Four of the 17 long modulator runs stopped in ngspice with a time step too
small: dc_mean at ss_cold with 0 input and at ff_cold with -50% and 0 input,
and startup at ss_cold (design failures, section 6.3). The sine record at tt
runs to its end in 27.7 minutes of CPU, 0.76 s a cycle.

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

`make demo` takes about 30 minutes on one core for the whole record. The
transistor benches can be run one at a time while designing, for example
`signoff sim signoff/alfdelta.toml ota --corner ss_hot`.

## 3. Tools

The project needs these tools, which it does not install itself:

| tool | use |
|---|---|
| `signoff` | the sign-off command; `signoff help` describes it |
| ngspice 45 | every transistor bench |
| xschem | netlists the leaf cells with the PDK's xschemrc |
| IHP SG13G2 PDK under `$PDK_ROOT` | models and xschem symbols |
| Python 3 with NumPy and pytest | spectrum and bit-mean measurements, unit tests (`make deps` installs both) |
| Magic 8.3 | draws the quantizer and DAC switch from `layout/` with the PDK's magicrc, and extracts them for `signoff` |
| KLayout with its Python module | the PDK's DRC deck inside `signoff`, and the layout plots of `make plots` |
| netgen | LVS inside `signoff` |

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
| `benches/` | ngspice testbenches, one for each figure of the specification |
| `tools/` | bitstream measurements: `spectrum.py` (Hann-windowed SNDR), `dc_mean.py`; `calibration.py` (offset and trim steps of each mismatch sample), `netlist_compare.py` (same circuit in two netlists of a cell), `plot_layout.py` (layout plots) |
| `tests/` | unit tests of the measurements, and planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations of the modulator and the two drawn cells, the locked limits and the pending list; `crossed/` holds the crossed corners, run outside CI |
| `doc/` | design description, design review, design failures, crossed corners, layout plots |
