# coarsemash build
PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/coarsemash.toml

LEAVES := ota s1_filter dac1 dac2 latch_pg sa_comp ladder1 ladder2 gm2 dac3 cdac3 bias iref vcm clkgen
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists python sim test clean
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

clean:
	rm -rf build
