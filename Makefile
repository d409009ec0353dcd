# enkstage build and tests

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
BUILD := build
LEAVES := boot_switch comparator ota_coarse fine_core bias
NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)
CONFIG := signoff/enkstage.toml
CORNERS ?= tt ss_hot ss_cold ff_hot ff_cold
SAMPLES ?= 10
JOBS ?= 3
TMPDIR ?= /tmp
export TMPDIR

.PHONY: all build netlist synth tools typ corners mc switches check clean

all: build

build: netlist synth

# Stop early, naming what is missing
tools:
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "missing: kit $(PDK) under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@test "$(PDK)" = sky130A || { echo "missing: kit $(PDK) is not the sky130A kit that the design is drawn for"; exit 1; }
	@for tool in xschem ngspice tclsh yosys openroad signoff; do \
	  command -v $$tool >/dev/null || { echo "missing: $$tool on PATH"; exit 1; }; done

netlist: tools $(NETLISTS)

$(BUILD)/netlist/fine_core.spice: xschem/ota_fine.sch xschem/ota_fine.sym

$(BUILD)/netlist/%.spice: xschem/%.sch scripts/netlist.tcl | tools
	@tclsh scripts/netlist.tcl $< $@

# Sequencer: Yosys to kit cells, then OpenROAD's CDL writer
synth: $(BUILD)/seq/seq.cdl

$(BUILD)/seq/seq.v: rtl/seq.sv scripts/synth.tcl | tools
	@mkdir -p $(@D)
	@echo "synth: rtl/seq.sv"
	@SEQ_NETLIST=$@ yosys -q -c scripts/synth.tcl -l $(BUILD)/seq/synth.log >/dev/null

$(BUILD)/seq/seq.cdl: $(BUILD)/seq/seq.v scripts/cdl.tcl
	@SEQ_NETLIST=$< SEQ_CDL=$@ openroad -no_init -exit scripts/cdl.tcl > $(BUILD)/seq/cdl.log 2>&1 \
	  || { cat $(BUILD)/seq/cdl.log; exit 1; }
	@tail -n 1 $(BUILD)/seq/cdl.log

# Whole stage at typical, figures per level
typ: build
	signoff sim $(CONFIG) stage --corner tt
	@cat $(BUILD)/signoff/enkstage.sim.stage/spec/stage/tt/post.log

# Whole stage at each corner, figures per level
# Each corner takes about half an hour of one core, so JOBS corners run at once.
corners: build
	signoff sim $(CONFIG) stage --corner $(shell echo $(CORNERS) | tr ' ' ,) -j $(JOBS) --out $(BUILD)/corners
	@for corner in $(CORNERS); do \
	  echo "== stage at $$corner"; \
	  cat $(BUILD)/corners/spec/stage/$$corner/post.log || exit 1; done

# Whole stage at typical over fixed-seed mismatch samples
mc: build
	signoff sim $(CONFIG) stage --corner tt --samples $(SAMPLES) -j $(JOBS) --out $(BUILD)/mc
	@for folder in $(BUILD)/mc/spec/stage/tt_sample_*; do \
	  echo "== stage at tt, $$(basename $$folder)"; \
	  grep -E '^(residue_err_mv|wrong_levels|power_mw|min_gap_ns) =' $$folder/post.log || exit 1; done

# Switch on-resistance over the signal range at ss_cold
switches: build
	@mkdir -p $(BUILD)/switches
	cd $(BUILD)/switches && ngspice -b $(CURDIR)/benches/switches.sp 2>&1 | tee switches.log | grep -E '^(ron|#|  )' || true
	@grep -q '^ron_' $(BUILD)/switches/switches.log || { echo "switches: no figure printed"; exit 1; }

# Project tests: measurement code, netlist rules, tool messages
check: build
	@tclsh tests/run.tcl

clean:
	rm -rf $(BUILD)
