PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON ?= python3
VENV := build/venv
SEQ_DIR := build/wake_seq
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all seq layout layout-png logic model model-compare mixed-compare test signoff crossings supplies leakage venv

all: seq layout model venv

seq: $(SEQ_DIR)/wake_seq.sp $(SEQ_DIR)/wake_seq_events.vvp

# yosys-abc hangs with a long TMPDIR
$(SEQ_DIR)/wake_seq.json: rtl/wake_seq.sv scripts/wake_seq_synth.tcl
	mkdir -p $(SEQ_DIR)
	TMPDIR=/tmp RUN_DIR=$(SEQ_DIR) yosys -q -l $(SEQ_DIR)/yosys.log -c scripts/wake_seq_synth.tcl
	cat $(SEQ_DIR)/wake_seq_stat.txt

# The mixed netlist keeps the cells on the analog nets as transistors and
# runs the rest in Icarus, on the kit's Verilog cell models.
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
MIXED_ARGS := --analog-nets rst,pre,pd --probes armed --events-sim '$$ROOT/$(SEQ_DIR)/wake_seq_events.vvp'

$(SEQ_DIR)/wake_seq.sp $(SEQ_DIR)/wake_seq_mixed.sp $(SEQ_DIR)/wake_seq_events.v &: $(SEQ_DIR)/wake_seq.json scripts/wake_seq_netlist.py scripts/liberty.py Makefile
	$(PYTHON) scripts/wake_seq_netlist.py $< $(SEQ_DIR)/wake_seq.sp \
	  --mixed $(SEQ_DIR)/wake_seq_mixed.sp --events $(SEQ_DIR)/wake_seq_events.v $(MIXED_ARGS)

# The kit's models draw 'ifnone' notices from Icarus, which it ignores.
$(SEQ_DIR)/wake_seq_events.vvp: $(SEQ_DIR)/wake_seq_events.v
	iverilog -g2012 -o $@ -s wake_seq_events $< $(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v \
	  > $(SEQ_DIR)/events_iverilog.log 2>&1 || { cat $(SEQ_DIR)/events_iverilog.log; exit 1; }

# The sequencer instantiates the kit's clock gate, so its model is read too.
logic:
	mkdir -p $(SEQ_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(SEQ_DIR)/logic.vvp tests/logic/wake_seq_tb.sv rtl/wake_seq.sv \
	  $(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v
	vvp -n $(SEQ_DIR)/logic.vvp > $(SEQ_DIR)/logic.log; status=$$?; cat $(SEQ_DIR)/logic.log; exit $$status
	grep -q '^unknown_outputs = ' $(SEQ_DIR)/logic.log
	iverilog -g2012 -Wall -Wno-timescale -o $(SEQ_DIR)/rearm.vvp tests/logic/wake_seq_rearm_tb.sv rtl/wake_seq.sv \
	  $(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v
	vvp -n $(SEQ_DIR)/rearm.vvp > $(SEQ_DIR)/rearm.log; status=$$?; cat $(SEQ_DIR)/rearm.log; exit $$status
	grep -q '^rearm_us = ' $(SEQ_DIR)/rearm.log

# FLOW
# The kit's stock OpenROAD flow on the sequencer, in build/flow on two cores.
FLOW_HOME ?= /opt/orfs/flow

.PHONY: flow

flow:
	FLOW_HOME=$(FLOW_HOME) flow/run.sh

# LAYOUT
# The layout scripts run in a Python that has the standalone klayout module,
# with the kit's PCell library and its API on the path.
PYTHON_EXE ?= /opt/eda/bin/python3
KIT_PYTHON := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/python
LAYOUT_PYTHON := PYTHONPATH=$(KIT_PYTHON):$(KIT_PYTHON)/pycell4klayout-api/source/python $(PYTHON_EXE)
LAYOUT_DIR := build/layout

layout: $(LAYOUT_DIR)/core.gds

$(LAYOUT_DIR)/core.gds: layout/core.py
	mkdir -p $(LAYOUT_DIR)
	$(LAYOUT_PYTHON) layout/core.py

# The PNG in doc/ is committed, so it is remade only by hand.
layout-png: $(LAYOUT_DIR)/core.gds
	$(LAYOUT_PYTHON) layout/core_png.py

# MODEL
MODEL_DIR := build/model

model: $(MODEL_DIR)/channel.osdi

$(MODEL_DIR)/channel.osdi: model/channel.va
	mkdir -p $(MODEL_DIR)
	cp model/channel.va $(MODEL_DIR)/channel.va
	cd $(MODEL_DIR) && openvaf channel.va

# Model against transistors at three codes, at slow and fast, outside CI.
MODEL_COMPARE_CORNERS := slow,fast

model-compare: model venv
	signoff sim model/compare.toml model_compare --corner $(MODEL_COMPARE_CORNERS) -j 1 --out build/model_compare > build/model_compare.log 2>&1; \
	  status=$$?; cat build/model_compare.log; exit $$status

# TESTS
venv: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: venv seq logic
	$(VENV)/bin/python -m pytest -q tests

# SIGN-OFF
signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# CROSSINGS
# Each block's shortest bench at the crossings of the ranges, outside CI.
CROSSING_BENCHES := loop loop_reset csa_train noise core_hits supply_step comparator_offset coupling_tau dac_steps
CROSSING_CORNERS := fast_low,slow,slow_bcs,fast_wcs
CROSSING_JOBS ?= 8

crossings: all
	signoff sim crossings/dipper_wake.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(CROSSING_JOBS) --out build/crossings > build/crossings.log 2>&1; \
	  status=$$?; cat build/crossings.log; exit $$status

# SUPPLIES APART
# The whole channel with vdda and vddd apart, outside CI. The last two benches
# keep the sequencer as transistors through both wake-ups (about 20 CPU-minutes
# each).
SUPPLY_DIR := build/supplies

supplies: all
	mkdir -p $(SUPPLY_DIR)
	signoff sim crossings/dipper_wake.toml hits quiet wake --corner slow_logic_high,fast_analog_high -j 4 \
	  --out $(SUPPLY_DIR)/trains > $(SUPPLY_DIR)/trains.log 2>&1; status=$$?; cat $(SUPPLY_DIR)/trains.log; exit $$status
	signoff sim crossings/dipper_wake.toml supply --corner fast_analog_high,fast_logic_high -j 2 \
	  --out $(SUPPLY_DIR)/supply > $(SUPPLY_DIR)/supply.log 2>&1; status=$$?; cat $(SUPPLY_DIR)/supply.log; exit $$status
	signoff sim crossings/dipper_wake.toml wake_transistor wake_short_sleep --corner slow_logic_high -j 2 \
	  --out $(SUPPLY_DIR)/transistor > $(SUPPLY_DIR)/transistor.log 2>&1; status=$$?; cat $(SUPPLY_DIR)/transistor.log; exit $$status

# LEAKAGE
# Largest detector leakage and the threshold against leakage at each corner,
# outside CI. One worker a corner.
LEAKAGE_CORNERS := typ,slow,fast,slow_hot
LEAKAGE_JOBS ?= 4

leakage: all
	signoff sim leakage/dipper_wake.toml leakage leakage_threshold --corner $(LEAKAGE_CORNERS) -j $(LEAKAGE_JOBS) --out build/leakage > build/leakage.log 2>&1; \
	  status=$$?; cat build/leakage.log; exit $$status

# MIXED AGAINST TRANSISTOR SEQUENCER
# The hit trains at typ both ways, outside CI. They must flag on the same
# clock cycles with inp - inn within 0.1 mV, over the whole run and from the
# fall of pre, when the precharge ends.
MIXED_DIR := build/mixed_compare

mixed-compare: all
	signoff sim mixed/dipper_wake.toml hits quiet hits_transistor quiet_transistor --corner typ -j 4 \
	  --out $(MIXED_DIR) > $(MIXED_DIR).log 2>&1; status=$$?; cat $(MIXED_DIR).log; exit $$status
	status=0; for train in hits quiet; do for start in 0 17.5u; do \
	  echo "$$train, mixed against transistors, from $$start:"; \
	  $(PYTHON) scripts/compare_trains.py --level 0.6 --from $$start $(MIXED_DIR)/spec/$$train/typ/flags.txt \
	    $(MIXED_DIR)/spec/$${train}_transistor/typ/flags.txt || status=1; \
	done; done; exit $$status

# DATASHEET
# The datasheet's curves from the benches of datasheet/dipper_wake.toml, at
# typ, slow and fast, outside CI. model and model_compare each run two ngspice
# processes at once, so they go one bench at a time. The S-curve and the
# threshold against hit spacing come from a whole signoff run of the tree in
# DATASHEET_CI_ROOT (a clean clone that .ci/run has been run in).
DATASHEET_DIR := build/datasheet
DATASHEET_WAVES := noise_spectrum pulses loop_bode loop_reset_bode supply_wave wake_sequence block_currents
DATASHEET_MODEL := model model_compare
DATASHEET_CI_ROOT ?= .

.PHONY: datasheet-plots

datasheet-plots: all
	mkdir -p $(DATASHEET_DIR)
	git describe --always --dirty > $(DATASHEET_DIR)/commit.txt
	git -C $(DATASHEET_CI_ROOT) describe --always --dirty > $(DATASHEET_DIR)/ci_commit.txt
	signoff sim datasheet/dipper_wake.toml $(DATASHEET_WAVES) --corner typ,slow,fast -j 2 \
	  --out $(DATASHEET_DIR)/waves > $(DATASHEET_DIR)/waves.log 2>&1; status=$$?; cat $(DATASHEET_DIR)/waves.log; exit $$status
	signoff sim datasheet/dipper_wake.toml $(DATASHEET_MODEL) --corner typ,slow,fast -j 1 \
	  --out $(DATASHEET_DIR)/model > $(DATASHEET_DIR)/model.log 2>&1; status=$$?; cat $(DATASHEET_DIR)/model.log; exit $$status
	$(VENV)/bin/python scripts/datasheet_plots.py --waves $(DATASHEET_DIR)/waves --model $(DATASHEET_DIR)/model \
	  --ci $(DATASHEET_CI_ROOT)/build/signoff/dipper_wake --ci-stamp $(DATASHEET_DIR)/ci_commit.txt \
	  --stamp $(DATASHEET_DIR)/commit.txt --out doc/plots
