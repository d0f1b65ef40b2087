# coarsemash build
PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/coarsemash.toml

LEAVES := ota s1_filter dac1 dac2 latch_pg sa_comp ladder1 ladder2 gm2 dac3 cdac3 bias iref vcm clkgen
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists layout python sim test clean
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

# drawn cells, written to GDS by Magic from their Tcl
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := s1_network

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/write_gds.tcl layout/extblock.py
	@mkdir -p build/layout
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/write_gds.tcl > build/layout/$*.log 2>&1 \
	  || { tail -n 20 build/layout/$*.log; exit 1; }
	@test -s $@
	$(PYTHON_EXE) layout/extblock.py $@

# Python packages the model, benches and plots import
python: build/python.stamp

build/python.stamp:
	@rm -rf build/signoff/coarsemash.sim.sndr; mkdir -p build
	$(PYTHON) -m pip install -q numpy scipy pytest matplotlib
	touch $@

# whole modulator at typical, mode 0, with its spectrum
SIM_RUN := build/signoff/coarsemash.sim.sndr/spec/sndr/tt_mode_0.0
sim: netlists python
	@echo "sim: whole modulator at tt, 100 MS/s, about 15 CPU-minutes; the bench's log follows"
	@rm -rf build/signoff/coarsemash.sim.sndr; mkdir -p build
	@signoff sim $(CONFIG) sndr --corner tt --at mode=0 --samples 0 > build/sim.log 2>&1 & run=$$!; \
	  until [ -f $(SIM_RUN)/command.log ] || ! kill -0 $$run 2>/dev/null; do sleep 2; done; \
	  tail -n +1 -f --pid=$$run $(SIM_RUN)/command.log 2>/dev/null; \
	  wait $$run; status=$$?; cat build/sim.log; exit $$status
	PYTHONPATH=python $(PYTHON) -m coarsemash.plots $(SIM_RUN)/ncf_output.txt doc/spectrum_tt_mode0.png \
	  --title "Schematic, tt, 100 MS/s, -6 dBFS at 1.95 MHz, 256 samples"

# unit tests, then the whole sign-off
test: netlists python
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
