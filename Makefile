PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON ?= python3
VENV := build/venv
SEQ_DIR := build/wake_seq
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all seq layout layout-png logic test signoff crossings leakage venv

all: seq layout

seq: $(SEQ_DIR)/wake_seq.sp

# yosys-abc hangs with a long TMPDIR
$(SEQ_DIR)/wake_seq.json: rtl/wake_seq.sv scripts/wake_seq_synth.tcl
	mkdir -p $(SEQ_DIR)
	TMPDIR=/tmp RUN_DIR=$(SEQ_DIR) yosys -q -l $(SEQ_DIR)/yosys.log -c scripts/wake_seq_synth.tcl
	cat $(SEQ_DIR)/wake_seq_stat.txt

$(SEQ_DIR)/wake_seq.sp: $(SEQ_DIR)/wake_seq.json scripts/wake_seq_netlist.py
	$(PYTHON) scripts/wake_seq_netlist.py $< $@

logic:
	mkdir -p $(SEQ_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(SEQ_DIR)/logic.vvp tests/logic/wake_seq_tb.sv rtl/wake_seq.sv
	vvp -n $(SEQ_DIR)/logic.vvp > $(SEQ_DIR)/logic.log; status=$$?; cat $(SEQ_DIR)/logic.log; exit $$status
	grep -q '^unknown_outputs = ' $(SEQ_DIR)/logic.log

# LAYOUT
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_DIR := build/layout

layout: $(LAYOUT_DIR)/core.gds

$(LAYOUT_DIR)/core.gds: layout/core.py
	mkdir -p $(LAYOUT_DIR)
	$(KLAYOUT) -r layout/core.py

# The PNG in doc/ is committed, so it is remade only by hand.
layout-png: $(LAYOUT_DIR)/core.gds
	$(KLAYOUT) -r layout/core_png.py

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

# LEAKAGE
# Largest detector leakage at each corner, outside CI. One worker a corner.
LEAKAGE_CORNERS := typ,slow,fast,slow_hot
LEAKAGE_JOBS ?= 4

leakage: all
	signoff sim leakage/dipper_wake.toml leakage --corner $(LEAKAGE_CORNERS) -j $(LEAKAGE_JOBS) --out build/leakage > build/leakage.log 2>&1; \
	  status=$$?; cat build/leakage.log; exit $$status
