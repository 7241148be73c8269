# hemdsm-wake build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))

.PHONY: all netlists test signoff tone clean

all: netlists

# netlist each leaf cell as a subcircuit
netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/cells $(HOME)/.xschem
	@echo "netlist $*"
	@PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o build/cells -N $*.spice $< >/dev/null
	@test -s $@ && grep -q '^.subckt $* ' $@

clean:
	rm -rf build
