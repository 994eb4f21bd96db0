LOGIC_RTL = rtl/phase_encoder.sv rtl/ring_counter.sv rtl/adc_logic.sv
MODEL = model/adc_front_model.sv
MODEL_PARAMS = tests/cases/model_params_tt.txt
CORNERS = tt,ss_cold,ff_hot

.PHONY: all tables logic gates layout model flow test logic-bench logic-bench-report pytest convert signoff crossed ring-trials step-down testmode-low-supply sign-mismatch datasheet-plots layout-plots ring-period clean

all: tables logic gates layout model

# gm/id and delay tables for sizing
tables: build/tables/delay_tt.csv

build/tables/delay_tt.csv: scripts/gmid_tables.py
	python3 scripts/gmid_tables.py --out build/tables --corners $(CORNERS)

# logic for the co-simulation, a Verilator library loaded by d_cosim
NGSPICE_SOURCES = $(shell dirname $$(dirname $$(command -v ngspice)))/share/ngspice/scripts/src
VERILATED = build/logic/verilated

logic: build/logic/adc_logic.so

build/logic/adc_logic.so: $(LOGIC_RTL) scripts/adc_logic.vlt
	rm -rf $(VERILATED) && mkdir -p $(VERILATED)
	cd $(VERILATED) && ngspice vlnggen $(abspath scripts/adc_logic.vlt) $(abspath $(LOGIC_RTL)) > vlnggen.log 2>&1
	test -f $(VERILATED)/_obj_dir/Vlng__ALL.a || { tail -20 $(VERILATED)/vlnggen.log; exit 1; }
	g++ --shared $(addprefix $(VERILATED)/_obj_dir/,verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a) -pthread -o $@

# logic as sg13g2 cells for the power bench
gates: build/logic/adc_logic_gates.spice

build/logic/adc_logic_gates.v: scripts/synth_logic.tcl $(LOGIC_RTL)
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c scripts/synth_logic.tcl

build/logic/adc_logic_gates.spice: build/logic/adc_logic_gates.v scripts/logic_to_spice.py
	python3 scripts/logic_to_spice.py $< $@

# real-number model of the front with the logic, run by the command benches
model: build/model/adc_model_top.vvp

build/model/adc_model_top.vvp: $(LOGIC_RTL) $(MODEL) model/adc_model_top.sv
	mkdir -p build/model
	iverilog -g2012 -Wall -s adc_model_top -o $@ $^

# drawn blocks, as GDS for signoff; the scripts use the kit's PCells, which need KLayout's python
PYTHON_EXE ?= /opt/eda/bin/python3

layout: build/layout/vtc.gds build/layout/gro.gds

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	$(PYTHON_EXE) $< $@

# plots of the drawn blocks for the documents, outside all
doc/%_layout.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# the logic through the kit's OpenROAD flow, outside all; prints the routing violations and the
# slack at the slow and fast library corners
FLOW_RESULTS = build/flow/results/ihp-sg13g2/adc_logic/base
FLOW_FILES = flow/run.sh flow/config.mk flow/adc_logic.sdc flow/post_cts.tcl flow/make_tracks.tcl flow/fastroute.tcl flow/timing.tcl

flow:
	flow/run.sh

$(FLOW_RESULTS)/6_final.gds: $(FLOW_FILES) $(LOGIC_RTL)
	flow/run.sh

doc/logic_layout.png: $(FLOW_RESULTS)/6_final.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# tests of the logic and of the measurement code
test: logic-bench pytest

# the self-checking bench of the logic around the model, and the reset test, compiled afresh every
# time, so a patched copy of the RTL is never judged by an old image
define logic_bench
	mkdir -p build/logic
	iverilog -g2012 -Wall -s logic_bench -o build/logic/logic_bench.vvp $(LOGIC_RTL) $(MODEL) tests/logic/logic_bench.sv
	vvp -n build/logic/logic_bench.vvp +params=$(MODEL_PARAMS) $(1)
	iverilog -g2012 -Wall -s reset_test -o build/logic/reset_test.vvp $(LOGIC_RTL) tests/logic/reset_test.sv
	vvp -n build/logic/reset_test.vvp $(1)
endef

logic-bench: $(LOGIC_RTL) $(MODEL) tests/logic/logic_bench.sv tests/logic/reset_test.sv $(MODEL_PARAMS)
	$(call logic_bench)

logic-bench-report: $(LOGIC_RTL) $(MODEL) tests/logic/logic_bench.sv tests/logic/reset_test.sv $(MODEL_PARAMS)
	$(call logic_bench,+report)

pytest:
	python3 -m pytest -q tests

# the channel at the typical corner, with its codes
convert: logic
	signoff sim signoff/adc.toml convert --corner tt

signoff: all
	signoff run signoff/adc.toml

# datasheet curves from a signoff run, outside all; the ring period table comes from its own run
SIGNOFF_RUN ?= build/signoff/adc
RING_CSV ?= build/ring_period/ring_period_tt.csv

datasheet-plots:
	python3 scripts/datasheet_plots.py --run $(SIGNOFF_RUN) --ring-csv $(RING_CSV) --out doc

# layout plots of the drawn blocks, rendered with the kit's layer colours
layout-plots: layout
	/opt/eda/bin/python3 scripts/layout_plot.py build/layout/vtc.gds doc/vtc_layout.png
	/opt/eda/bin/python3 scripts/layout_plot.py build/layout/gro.gds doc/gro_layout.png

# mean ring period of front_block at tt over supply and temperature, nine runs
RING_VDD = 1.08,1.2,1.32
RING_TEMP = 0,27,85
RING_SIM = build/ring_period/sim

ring-period: layout
	signoff sim signoff/adc.toml front_block --corner tt --at vdd=$(RING_VDD) --at temp=$(RING_TEMP) -j 2 --out $(RING_SIM)
	python3 scripts/ring_period.py --sim $(RING_SIM) --corner tt --vdd $(RING_VDD) --temp $(RING_TEMP) --out $(RING_CSV)

# runs outside CI, whose results are recorded in doc/corner_runs.md
# block benches at the crossed corners
crossed: all
	signoff sim benches/crossed.toml clkgen_block vtc_block gro_block gate_count latch_block -j 4 --out build/crossed

# ring start and hold sweep at the locked and crossed corners
ring-trials: all
	signoff sim benches/ring_trials.toml ring_start hold_sweep -j 4 --out build/ring_trials

# the step bench with a 20 mV step down
step-down: all
	signoff sim signoff/adc.toml step --corner tt,ss_cold,ff_hot --at vdd_step=-0.02 -j 3 --out build/step_down

# the testmode bench at ss_cold just above the low supply end, where the window count error is a
# sawtooth of the ring period against the fixed window
testmode-low-supply: all
	signoff sim signoff/adc.toml testmode --corner ss_cold --at vdd=1.0805,1.081 -j 2 --out build/testmode_low_supply

# SIGN against the crossing order at -2, 0 and +2 mV over 30 mismatch samples at ff_hot
sign-mismatch: all
	signoff sim signoff/adc.toml offset --corner ff_hot --samples 30 -j 4 --out build/sign_mismatch

clean:
	rm -rf build
