PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

# the model testbenches and the flow script read these, also under an empty environment
export PDK_ROOT FLOW_HOME
MAGIC ?= magic
YOSYS ?= yosys
NGSPICE ?= ngspice

BUILD := build
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS_SPICE := $(HD)/spice/sky130_fd_sc_hd.spice
NGSPICE_SRC ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/src)

LOGIC_RTL := rtl/sar_logic.sv
COSIM_RTL := rtl/sar_logic_cosim.sv $(LOGIC_RTL)

# lpflow and probe cells are left out as in the kit's flow. dfrtn is left out too, so both
# sampling-phase flops take a posedge flop behind a clock inverter, which opt_merge then shares.
DONT_USE := -dont_use *lpflow* -dont_use *probe* -dont_use *dfrtn*

.PHONY: all clean test convert pytest signoff plots gds lef layout-plot crossings residue injection logic-bench logic-reset flow \
	converter-wiring
all: $(BUILD)/sar_logic_cosim.so $(BUILD)/sar_logic_synth.v $(BUILD)/sar_logic.spice gds lef

VENV := $(BUILD)/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/wip_%,$(CONFIGS))

# python packages for the post scripts and tests
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# main job: the convert testbench at the typical corner
convert: all $(VENV)/ready
	signoff sim signoff/sar10.toml convert --corner tt

pytest: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests

# every configuration, then the open items. The converter's run takes most of the time, so the
# drawn blocks' own configurations run beside it on two cores and its log follows theirs.
BLOCK_CONFIGS := $(filter-out signoff/sar10.toml,$(CONFIGS))
signoff: all $(VENV)/ready
	@mkdir -p $(BUILD)/logs; status=0; \
	signoff run signoff/sar10.toml > $(BUILD)/logs/sar10.log 2>&1 & converter=$$!; \
	for config in $(BLOCK_CONFIGS); do signoff run $$config -j 2 || status=1; done; \
	wait $$converter || status=1; cat $(BUILD)/logs/sar10.log; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: pytest signoff

# logic testbenches in icarus, in build/logic_bench and build/logic_reset
logic-bench: $(VENV)/ready
	bash scripts/logic_sim.sh bench

logic-reset:
	bash scripts/logic_sim.sh reset

# datasheet plots in doc/plots, from the convert testbench at tt, the sampling testbench and the model
PLOTS_VENV := $(BUILD)/venv-plots
# the corner of the lowest sndr in the model bench
MODEL_PLOT_CORNER ?= ss_hot
plots: all $(VENV)/ready
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install -q --no-cache-dir numpy matplotlib
	signoff sim signoff/sar10.toml convert --corner tt
	signoff sim signoff/sar10.toml sampling
	$(PLOTS_VENV)/bin/python scripts/plots.py --convert $(BUILD)/signoff/sar10.sim.convert/spec/convert/tt/convert_codes.txt \
		--sampling $(foreach corner,tt ss_hot ss_cold ff_cold,$(BUILD)/signoff/sar10.sim.sampling/spec/sampling/$(corner)/run.log)
	signoff sim signoff/sar10.toml model --corner $(MODEL_PLOT_CORNER)
	$(PLOTS_VENV)/bin/python scripts/model_plots.py $(BUILD)/signoff/sar10.sim.model/spec/model/$(MODEL_PLOT_CORNER) \
		--corner $(MODEL_PLOT_CORNER)

# drawn blocks: kit devices from Magic's generators, placed and wired by klayout.db, and an
# abstract of each written by Magic from its gds
DRAWN := cdac preamp strongarm tgate bias
MAGIC_BATCH = $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
gds: $(DRAWN:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/xswitch.gds $(BUILD)/gds/sar10.gds $(BUILD)/lvs/sar10.spice
lef: $(DRAWN:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/sar10.lef
.SECONDARY: $(DRAWN:%=$(BUILD)/devices/%_devices.gds) $(BUILD)/devices/sar10_devices.gds \
	$(BUILD)/devices/xswitch_devices.gds

$(BUILD)/devices/%_devices.gds: layout/%_devices.tcl layout/devices.tcl
	mkdir -p $(BUILD)/devices
	$(MAGIC_BATCH) $< > $(BUILD)/devices/$*.log 2>&1 </dev/null
	test -s $@

$(BUILD)/gds/%.gds: layout/%.py layout/drawing.py $(BUILD)/devices/%_devices.gds
	$(PYTHON_EXE) $<

# the whole converter places the drawn blocks' gds, its top-plate switch units and the kit's cells
$(BUILD)/gds/sar10.gds: $(DRAWN:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/xswitch.gds spice/sar10.spice

# its lvs schematic: the converter without the top-level wire estimates, which are ideal capacitors
$(BUILD)/lvs/sar10.spice: spice/sar10.spice
	mkdir -p $(BUILD)/lvs
	grep -v '^cw' $< > $@

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds layout/lef.tcl
	mkdir -p $(BUILD)/lef
	rm -f $@
	CELL=$* $(MAGIC_BATCH) layout/lef.tcl > $(BUILD)/lef/$*.log 2>&1 </dev/null
	test -s $@

# top-level wiring of the drawn converter from its extraction and the blocks' own: x straps, gate
# and logic lines to x, the area and the top-level nets' loads that spice/sar10.spice carries
WIRED_NETS = $(shell awk '/^cw/ && !seen[$$2]++ {print $$2}' spice/sar10.spice | paste -sd, -)
converter-wiring: gds lef $(VENV)/ready
	signoff extract signoff/converter.toml sar10
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	signoff extract signoff/sar10.toml xswitch
	$(VENV)/bin/python scripts/converter_wiring.py $(BUILD)/extracted/sar10.spice $(BUILD)/lvs/sar10.spice \
		$(foreach cell,$(DRAWN) xswitch,--block $(cell)=$(BUILD)/extracted/$(cell).spice) \
		--lef $(BUILD)/lef/sar10.lef --nets $(WIRED_NETS)

# layout pictures for the design notes
layout-plot: gds
	for cell in $(DRAWN) xswitch sar10; do \
		$(PYTHON_EXE) scripts/plot_layout.py $(BUILD)/gds/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; \
	done

# each block's shortest testbench at the crossings of the specification's ranges, outside ci
CROSSINGS := ff_hot_low ss_hot_rc_low ss_cold_rc_low ff_cold_rc_high
CROSSING_BENCHES := bias_startup sampling comp_delay comp_noise dc_codes
crossings: all $(VENV)/ready
	mkdir -p $(BUILD)/crossings
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/sar10_crossings.toml $$bench --corner $$corner -j 1 \
			> $(BUILD)/crossings/$$bench.$$corner.log 2>&1 || status=1; \
		grep -v "^Not a sign-off" $(BUILD)/crossings/$$bench.$$corner.log; \
	done; done; exit $$status

# x_p - x_n that the top-plate switches leave when they open at held inputs, outside ci
injection: all
	signoff sim studies/sar10_studies.toml injection --corner tt,ss_hot,ss_cold,ff_cold -j 2

# held input and comparator threshold from the top plates over a sine, and the model's sndr over
# its sampling instant on short records, outside ci
residue: all $(VENV)/ready
	signoff sim studies/sar10_studies.toml residue --corner tt,ss_hot -j 2
	signoff sim signoff/sar10.toml model --corner ss_hot
	$(VENV)/bin/python -m model.record_length $(BUILD)/signoff/sar10.sim.model/spec/model/ss_hot --temperature 125

# the logic through the OpenROAD flow, figures as the logic_flow testbench prints them
flow:
	bash flow/run.sh

# d_cosim model
# The shim is patched because it tests output bits with (1 << i), which is an int
# and fails for ports wider than 32 bits. vlnggen uses the copy in its working folder.
$(BUILD)/sar_logic_cosim.so: $(COSIM_RTL)
	rm -rf $(BUILD)/vlnggen
	mkdir -p $(BUILD)/vlnggen
	cp -r $(NGSPICE_SRC)/ngspice $(NGSPICE_SRC)/verilator_main.cpp $(BUILD)/vlnggen/
	sed 's/(1 << /(1ULL << /g' $(NGSPICE_SRC)/verilator_shim.cpp > $(BUILD)/vlnggen/verilator_shim.cpp
	cd $(BUILD)/vlnggen && $(NGSPICE) vlnggen -- --top-module sar_logic_cosim $(abspath $(COSIM_RTL)) > vlnggen.log 2>&1
	mv $(BUILD)/vlnggen/.so $@

# synthesis
$(BUILD)/sar_logic_synth.v $(BUILD)/sar_logic_synth.json &: $(LOGIC_RTL)
	mkdir -p $(BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(BUILD)/sar_logic_synth.log -p " \
		read_liberty -lib $(LIBERTY); \
		read_slang $(LOGIC_RTL) --top sar_logic; \
		synth -top sar_logic -flatten; \
		dfflibmap $(DONT_USE) -liberty $(LIBERTY); \
		abc $(DONT_USE) -liberty $(LIBERTY); \
		opt_merge -share_all; \
		opt_clean -purge; \
		hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
		opt_clean -purge; \
		check -assert; \
		tee -o $(BUILD)/sar_logic_synth.stat stat -liberty $(LIBERTY); \
		write_verilog -noattr -noexpr $(BUILD)/sar_logic_synth.v; \
		write_json $(BUILD)/sar_logic_synth.json"

# kit-cell netlist
$(BUILD)/sar_logic.spice: $(BUILD)/sar_logic_synth.json scripts/cells_to_spice.py
	$(PYTHON) scripts/cells_to_spice.py $< $(CELLS_SPICE) $@ --top sar_logic

clean:
	rm -rf $(BUILD)/vlnggen $(BUILD)/sar_logic_cosim.so $(BUILD)/sar_logic_synth.* $(BUILD)/sar_logic.spice \
		$(BUILD)/devices $(BUILD)/gds $(BUILD)/lef $(BUILD)/lvs
