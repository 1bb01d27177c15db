# ----------------------------------------------------------------------------
# Makefile  Netlists, layouts, unit tests and sign-off runs
# ----------------------------------------------------------------------------

XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
DRAWN     := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS   := $(DRAWN:%=build/layout/%.gds)
PYTHON    ?= python3
RUN       ?= build/signoff/alfdelta

.PHONY: all deps plot-deps netlist layout model flow plots datasheet-plots test signoff check demo clean

all: netlist layout model

# ----------------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------------

netlist: $(NETLISTS) build/netlist/ota_cmfb_split.spice

# xschem needs a ~/.xschem folder, and parallel runs must keep their undo
# buffer in memory, or some of them exit with no netlist.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(abspath $(@D)) -N $(notdir $@) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# The ota with its common-mode loop broken at cmfb, for the ota testbench.
# It is made from the built netlist, so it cannot drift from the schematic.
build/netlist/ota_cmfb_split.spice: build/netlist/ota.spice tools/split_net.py
	$(PYTHON) tools/split_net.py $< --cell ota --net cmfb --name ota_cmfb_split --out $@

# ----------------------------------------------------------------------------
# Drawn cells from Magic
# ----------------------------------------------------------------------------

layout: $(LAYOUTS)

# Each cell is drawn in a folder of its own, which also takes the kit's
# generated device cells. Magic exits without a GDS when the script fails.
build/layout/%.gds: layout/%.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >magic.log 2>&1
	@test -s build/layout/$*/$*.gds || { echo "$@: no GDS, see build/layout/$*/magic.log"; exit 1; }
	cp build/layout/$*/$*.gds $@

# ----------------------------------------------------------------------------
# The model's simulators from Verilator
# ----------------------------------------------------------------------------

# The real-number model with each of its testbenches, compiled once for all
# the benches and tests that run it (tools/simulator.py). The calibration
# logic's own bench stays in Icarus, because it checks four-state values.
MODEL_BUILT := build/model/tone build/model/delay build/model/replay build/model/calibration

model: $(MODEL_BUILT)

TOP_tone        := model_tb
TOP_delay       := delay_tb
TOP_replay      := replay_tb
TOP_calibration := calibration_tb

build/model/tone:        benches/model_tb.sv
build/model/delay:       benches/delay_tb.sv
build/model/replay:      benches/replay_tb.sv
build/model/calibration: rtl/cal.sv benches/calibration_tb.sv

$(MODEL_BUILT): build/model/%: model/alfdelta_model.sv
	@rm -rf build/model/$*.obj && mkdir -p build/model
	verilator --binary --timing --sched-zero-delay -j 1 --Mdir build/model/$*.obj --top-module $(TOP_$*) \
	    -o $(abspath $@) $^ > build/model/$*.log 2>&1 || { cat build/model/$*.log; exit 1; }

# ----------------------------------------------------------------------------
# Calibration logic through ORFS
# ----------------------------------------------------------------------------

flow: build/flow/cal.gds

# The same script as the cal_flow bench, which prints the slack and router
# figures
build/flow/cal.gds: rtl/cal.sv $(wildcard flow/*)
	flow/cal_flow.sh build/flow
	cp build/flow/results/ihp-sg13g2/cal/base/6_final.gds $@

# ----------------------------------------------------------------------------
# Layout plots
# ----------------------------------------------------------------------------

# The plots in doc/, committed
plots: layout flow
	$${PYTHON_EXE:-$(PYTHON)} tools/plot_layout.py $(DRAWN:%=build/layout/%.gds) --to doc
	$${PYTHON_EXE:-$(PYTHON)} tools/plot_layout.py build/flow/cal.gds --to doc --height 600

# The datasheet plots in doc/, committed, from the sign-off run in RUN
datasheet-plots: deps plot-deps
	$(PYTHON) tools/plot_datasheet.py $(RUN) --to doc

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

plot-deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

test: deps netlist model
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole. They run side by side, so the drawn
# cells take the cores that the modulator's sine record leaves idle, and each
# log is printed once its run ends.
signoff: netlist layout model
	@mkdir -p build/log; runs=; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/log/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; status=0; for run in $$runs; do \
	    wait $${run%%:*} || status=1; \
	    echo "== signoff run signoff/$${run#*:}.toml"; cat build/log/$${run#*:}.log; \
	done; exit $$status

check: test signoff

# The modulator converting a tone at typical, with its SNDR and power
demo: deps netlist layout model
	signoff sim signoff/alfdelta.toml sine power --corner tt

clean:
	rm -rf build
