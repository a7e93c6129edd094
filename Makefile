# eggzero build and test
PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_FLAGS ?=

.PHONY: all build cells logic gates layout model plot plots overdrive test unit-tests logic-tests layout-rules wiring flow signoff convert crossings clean

all: build

build: cells logic gates layout model

# regenerate typed-out netlists and compare with the committed copies
cells: $(BUILD)/cells/cdac.spice $(BUILD)/cells/dac_driver.spice $(BUILD)/cells/eggzero.spice
	cmp $(BUILD)/cells/cdac.spice cells/cdac.spice
	cmp $(BUILD)/cells/dac_driver.spice cells/dac_driver.spice
	cmp $(BUILD)/cells/eggzero.spice cells/eggzero.spice

$(BUILD)/cells/%.spice: cells/%_gen.py
	mkdir -p $(dir $@)
	$(PYTHON) $< > $@

# co-simulation images for ngspice
logic: $(BUILD)/logic/sar_cosim.vvp $(BUILD)/benches/trip_search.vvp $(BUILD)/benches/offset_search.vvp \
  $(BUILD)/benches/overdrive_search.vvp

$(BUILD)/logic/sar_cosim.vvp: rtl/sar_control.sv benches/sar_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s $(basename $(notdir $@)) -o $@ $^

$(BUILD)/benches/%.vvp: benches/%.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s $* -o $@ $^

# trip search that steps the overdrive after one search
$(BUILD)/benches/overdrive_search.vvp: benches/trip_search.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s trip_search -P trip_search.SWEEP=1 -o $@ $^

# gate-level netlist on the kit's cells
gates: $(BUILD)/logic/sar_control_gates.spice

$(BUILD)/logic/sar_control_gates.v: rtl/sar_control.sv flow/synth.tcl
	mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l $(BUILD)/logic/synth.log -c flow/synth.tcl

$(BUILD)/logic/sar_control_gates.spice: $(BUILD)/logic/sar_control_gates.v tools/gates_to_spice.py
	$(PYTHON) tools/gates_to_spice.py --netlist $< --output $@

# real-number model in Verilator for the linearity bench
model: $(BUILD)/model/verilator/Veggzero_bench

$(BUILD)/model/verilator/Veggzero_bench: rtl/sar_control.sv model/eggzero_model.sv model/eggzero_bench.sv tools/model.py
	$(PYTHON) tools/model.py --compile --simulator verilator --work $(BUILD)/model

# comparator core and capacitor DAC layouts and their pictures
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: $(BUILD)/gds/comparator.gds $(BUILD)/gds/cdac.gds

$(BUILD)/gds/comparator.gds: layout/comparator.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -rd output=$@ -r layout/comparator.py

$(BUILD)/gds/cdac.gds: layout/cdac.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -rd output=$@ -r layout/cdac.py

plot: doc/comparator_layout.png doc/cdac_layout.png

doc/comparator_layout.png: $(BUILD)/gds/comparator.gds layout/plot.py
	$(KLAYOUT) -rd gds=$< -rd output=$@ -rd width=760 -rd height=520 -r layout/plot.py

doc/cdac_layout.png: $(BUILD)/gds/cdac.gds layout/plot.py
	$(KLAYOUT) -rd gds=$< -rd output=$@ -rd width=900 -rd height=480 -r layout/plot.py

unit-tests:
	$(PYTHON) -m pytest -q tests

# Check the drawn core against LU.b and the wide-metal rules here, because signoff refuses
# figures of a command that reads the layout alone (listed in signoff/pending).
layout-rules: layout
	$(PYTHON) tools/layout_rules.py $(BUILD)/gds/comparator.gds --check

# Check that the mirrored nets of the drawn core carry equal wiring (design notes, Mirrored wiring of the core)
wiring: layout
	signoff extract signoff/comparator.toml comparator
	$(PYTHON) tools/net_capacitance.py $(BUILD)/extracted/comparator.spice \
	  --pair xpreamp_d1p xpreamp_d1n --pair d2p d2n --check 2

logic-tests:
	bash tests/logic/run.sh | tee $(BUILD)/logic/run.log
	grep -qx 'rtl_failures = 0' $(BUILD)/logic/run.log
	grep -qx 'reset_unknowns = 0' $(BUILD)/logic/run.log
	grep -qx 'failures = 0' $(BUILD)/logic/run.log

flow: build
	bash flow/run.sh

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  signoff run $$config $(SIGNOFF_FLAGS) || status=1; \
	done; \
	echo "make: open items in signoff/pending"; cat signoff/pending; exit $$status

test: build unit-tests logic-tests layout-rules wiring signoff

convert: build
	signoff sim signoff/eggzero.toml conversion --corner tt

clean:
	rm -rf $(BUILD)

# block benches at the crossings of the specification's ranges, outside CI
crossings: build
	signoff sim benches/crossings.toml sampler level_shifter dac_driver offset leakage decision --out build/crossings

# decision time against overdrive at tt and slow_hot, outside CI
OVERDRIVE_RUN ?= $(BUILD)/overdrive

overdrive: build
	signoff sim signoff/eggzero.toml overdrive --corner tt,slow_hot --out $(OVERDRIVE_RUN)

# datasheet curves from a sign-off run and an overdrive run, with CODES and SPECTRUM naming
# the linearity and dynamic benches' files once those exist
SIGNOFF_RUN ?= $(BUILD)/signoff/eggzero

plots:
	$(PYTHON) tools/plots.py --signoff $(SIGNOFF_RUN) --overdrive $(OVERDRIVE_RUN) \
	  $(if $(CODES),--codes $(CODES)) $(if $(SPECTRUM),--spectrum $(SPECTRUM)) --output doc
