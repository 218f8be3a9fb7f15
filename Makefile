# Build and test of the inductorless VCO macro

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := vco_bias vco_band_dac vco_gyrator vco_negm vco_cmfb vco_varactor vco_clamp vco_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3

KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC := build/logic/vco_sequencer.vvp build/logic/vco_wake_gates.spice \
	build/logic/reset_test.vvp build/logic/sequencer_sweep.vvp

.PHONY: all netlists logic layout model test pytest signoff logic-tests flow gyrator-drive clean

all: netlists logic layout model

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

logic: $(LOGIC)

# sequencer for the d_cosim co-simulation in Icarus
build/logic/vco_sequencer.vvp: rtl/vco_sequencer.sv tests/logic/vco_sequencer_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -s vco_sequencer_cosim -o $@ $^

# gate netlist of the sequencer, and vco_wake with it as kit cells
build/logic/vco_sequencer_gates.json: rtl/vco_sequencer.sv flow/synth.tcl
	@mkdir -p build/logic
	TMPDIR=/tmp TERM=xterm yosys -q -l build/logic/synth.log -c flow/synth.tcl

build/logic/vco_wake_gates.spice: build/logic/vco_sequencer_gates.json spice/vco_wake_cosim.spice flow/gates_to_spice.py
	$(PYTHON) flow/gates_to_spice.py $< spice/vco_wake_cosim.spice $(KIT_SPICE) $@

build/logic/reset_test.vvp: rtl/vco_sequencer.sv tests/logic/vco_sequencer_cosim.sv tests/logic/reset_test.sv
	iverilog -g2012 -o $@ $^

build/logic/sequencer_sweep.vvp: rtl/vco_sequencer.sv tests/logic/sequencer_sweep.sv
	iverilog -g2012 -o $@ $^

# behavioural model of the macro
model: build/model/vco_macro.osdi

build/model/vco_macro.osdi: model/vco_macro.va
	@mkdir -p build/model
	openvaf $< -o $@

# drawn core, flat on the kit's generated device cells
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vco_core.mag

build/layout/vco_core.mag: layout/vco_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl > build/layout/magic.log 2>&1
	@test -s $@ || { echo "magic wrote no layout, see build/layout/magic.log"; exit 1; }

# RTL benches and the stock flow by hand; signoff runs the reset test and the flow
# as the benches reset and flow
logic-tests: logic
	vvp -n build/logic/reset_test.vvp
	vvp -n build/logic/sequencer_sweep.vvp

flow: logic
	sh flow/run_flow.sh

# long runs outside CI: the block benches at the crossing corners, and 30
# mismatch samples at tt; each writes its table into doc/
.PHONY: crossings mismatch gyrator-drive model-records wakeup-long powerup

crossings: all
	$(PYTHON) bench/crossings.py

mismatch: all
	$(PYTHON) bench/mismatch_run.py

# the fitted model over every code and VTUNE at tt, ss_hot and ff_cold, with
# the tuning bench at tt for the plot's transistor points
model-records: all
	$(PYTHON) bench/model_records.py
	$(PYTHON) doc/model_plot.py

# one wake-up at ss_hot followed for 12 us, past the band DAC's filter join and
# seal, against the final of the settled-bias start (about two hours of CPU)
wakeup-long: all
	signoff sim bench/crossings.toml wakeup_long --corner ss_hot --out build/signoff/wakeup_long

# VDD and IREF ramped from zero with PD high, and PD released 0.5, 1 and 2 us
# after the ramp, at tt and ss_cold (about an hour of CPU)
powerup: all
	signoff sim -j 2 bench/crossings.toml powerup --corner tt,ss_cold --out build/signoff/powerup

# the gyrator alone at 1 GHz and the planned swing, at the two cold corners
gyrator-drive: netlists
	@for corner in ss_cold ff_cold; do \
	  signoff sim bench/crossings.toml gyrator_drive --corner $$corner --schematic \
	    --out build/signoff/gyrator_drive_$$corner || exit 1; \
	done

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
