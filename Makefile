# hemdsm-wake build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))

.PHONY: all netlists kernel test tone flash crossed clean

all: netlists kernel

# the loop model's cycle loop in C; no fused multiply-add, so it gives the Python loop's doubles
kernel: build/model/loop_kernel.so

build/model/loop_kernel.so: model/loop_kernel.c
	@mkdir -p build/model
	gcc -O2 -fPIC -shared -ffp-contract=off -o $@ $<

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

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# unit tests, every sign-off configuration, then the open items
test: netlists kernel layout
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# transistor tone run at typical, with its spectrum
tone: netlists layout
	signoff sim signoff/hemdsm.toml tone --corner typical
	$(PYTHON) benches/plot_tone.py build/signoff/hemdsm.sim.tone/spec/tone/typical doc/plots/tone_spectrum.png

# block testbenches at the crossed corners, and the bin-2 tone at ss, 1.08 V, 85 C (about 40 minutes)
CROSSED := slow_hot slow_cold_high fast_hot_low slow_fast_passives fast_slow_passives
crossed: netlists layout
	@status=0; for bench in startup mux wakeseq ac1 ac2 cmfb int1lin thresholds noise; do \
	  for corner in $(CROSSED); do signoff sim benches/crossed.toml $$bench --corner $$corner || status=1; done; \
	done; \
	signoff sim benches/crossed.toml tone_bin2 --corner slow_hot || status=1; \
	exit $$status

# flash quantizer sweep at every corner, about 13 minutes each
flash: netlists
	for corner in typical slow fast; do signoff sim benches/blocks.toml flash --corner $$corner || exit 1; done

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout gds

# draw the core from an empty folder, since Magic reads back a stale .mag of the same name
gds: build/lvs/core.spice
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl
	$(PYTHON_EXE) layout/finish_gds.py build/layout/core.gds

# extract the core and merge each transistor's fingers for the benches
layout: gds
	signoff extract -D merged= signoff/core.toml core core_net opamp
	mkdir -p build/merged
	for cell in core core_net opamp; do \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# core netlist for LVS, without the estimated wire loads that the layout replaces
build/lvs/core.spice: spice/core.sp build/cells/opamp.spice build/cells/dac1unit.spice build/cells/railsw.spice build/cells/rstsw.spice
	@mkdir -p build/lvs
	grep -hv cparasitic $^ > $@

.PHONY: cal cal-gates cal-cases

# calibration logic bench: every case file and the reset test (Icarus)
cal:
	bash tb/run_cal.sh

# the same bench on a Yosys netlist of the RTL (about two minutes)
cal-gates:
	bash tb/run_cal.sh --gates

# case files of the calibration logic bench, from the loop model
cal-cases:
	$(PYTHON) tb/make_cases.py

.PHONY: model-length rc-sweep offsets

# calibration estimate against the correlation length, three unit seeds each (about 15 CPU-minutes)
model-length:
	$(PYTHON) -m model.length

# comparator offsets over thirty mismatch samples at typical and at ss, 1.08 V, 85 C (about 40 CPU-minutes)
offsets: netlists
	signoff sim benches/blocks.toml offsets --samples 30 --out build/signoff/offsets_typical
	signoff sim benches/blocks.toml offsets --corner slow --at temp=85 --samples 30 --out build/signoff/offsets_slow_hot

# loop stability and SQNR over the RC scale, 0.8 to 1.35
rc-sweep:
	$(PYTHON) -m model.rc_sweep

.PHONY: flow

# place and route the calibration logic, about 18 minutes on two threads
flow:
	bash flow/run.sh
