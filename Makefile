# coarsemash build
PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/coarsemash.toml
CONFIGS := $(CONFIG) signoff/s1_core.toml

LEAVES := ota s1_filter dac1 dac2 latch_pg sa_comp ladder1 ladder2 gm2 dac3 cdac3 bias iref vcm clkgen
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists layout logic python sim flow test datasheet clean
.DELETE_ON_ERROR:

all: netlists

# leaf netlists from the xschem schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch | $(HOME)/.xschem
	@mkdir -p build/xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ && ! grep -q 'IS MISSING' $@

$(HOME)/.xschem:
	mkdir -p $@

# the stage-1 core as GDS from its Magic scripts, with the schematic LVS compares
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CORE_LEAVES := ota s1_filter dac1 dac2 latch_pg
layout: build/layout/s1_core.gds build/layout/s1_core.spice

build/layout/%.gds: layout/%.tcl $(wildcard layout/*.tcl) layout/extblock.py
	@mkdir -p build/layout
	LAYOUT_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl < /dev/null > build/layout/$*.log 2>&1 \
	  || { cat build/layout/$*.log; exit 1; }
	@grep '^layout:\|um$$' build/layout/$*.log

build/layout/s1_core.spice: $(CORE_LEAVES:%=build/xschem/%.spice) spice/s1_core.spice
	@mkdir -p build/layout
	cat $^ > $@

# layout snapshot for the datasheet
doc/s1_core_layout.png: build/layout/s1_core.gds layout/snapshot.py
	klayout -b -r layout/snapshot.py -rd gds=$< -rd png=$@ \
	  -rd lyp=$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sg13g2.lyp

# noise-cancellation logic with its testbenches, compiled for Icarus
logic: build/logic/ncf.vvp build/logic/ncf_reset.vvp

build/logic/%.vvp: tb/%_tb.sv rtl/ncf.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

# noise-cancellation logic through the stock flow, and its routed snapshot
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
FLOW_RESULTS := build/flow/results/$(PDK)/ncf/base
flow:
	$(PYTHON) benches/ncf_flow.py

$(FLOW_RESULTS)/6_final.gds: rtl/ncf.sv $(wildcard flow/ncf/*)
	$(PYTHON) benches/ncf_flow.py

doc/ncf_layout.png: $(FLOW_RESULTS)/6_final.gds layout/snapshot.py
	klayout -b -r layout/snapshot.py -rd gds=$< -rd png=$@ -rd pixels=560 \
	  -rd lyp=$(FLOW_HOME)/platforms/$(PDK)/sg13g2.lyp

# Python packages the model, benches and plots import
python: build/python.stamp

build/python.stamp:
	@rm -rf build/signoff/coarsemash.sim.sndr; mkdir -p build
	$(PYTHON) -m pip install -q numpy scipy pytest matplotlib
	touch $@

# whole modulator at typical, mode 0, with a quick look at its spectrum
SIM_RUN := build/signoff/coarsemash.sim.sndr/spec/sndr/tt_mode_0.0
sim: netlists python
	@echo "sim: whole modulator at tt, 100 MS/s, about 30 CPU-minutes; the bench's log follows"
	@rm -rf build/signoff/coarsemash.sim.sndr; mkdir -p build
	@signoff sim $(CONFIG) sndr --corner tt --at mode=0 --samples 0 > build/sim.log 2>&1 & run=$$!; \
	  until [ -f $(SIM_RUN)/command.log ] || ! kill -0 $$run 2>/dev/null; do sleep 2; done; \
	  tail -n +1 -f --pid=$$run $(SIM_RUN)/command.log 2>/dev/null; \
	  wait $$run; status=$$?; cat build/sim.log; exit $$status
	PYTHONPATH=python $(PYTHON) -m coarsemash.plots $(SIM_RUN)/ncf_output.txt build/sim_spectrum.png \
	  --title "Extracted core, tt, 100 MS/s, -6 dBFS at 1.95 MHz, 256 samples"

# datasheet curves and results table from the last sign-off run
RUN_LABEL ?= sign-off run (make test) on commit $(shell git rev-parse --short HEAD 2>/dev/null)
datasheet: python doc/s1_core_layout.png doc/ncf_layout.png
	PYTHONPATH=python $(PYTHON) -m coarsemash.datasheet --run build/signoff/coarsemash \
	  --analog-run build/signoff/s1_core --out doc --label "$(RUN_LABEL)"

# unit tests, then the whole sign-off
test: netlists layout logic python
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
