# Vicsa build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)

COSIM := build/cosim/vicsa_cal_cosim.so
VECTORS := $(foreach bench,macro access standby,build/bench/$(bench)_vectors.txt)

.PHONY: all netlists cosim vectors check check-logic check-python sim clean

all: netlists build/vicsa_sa_cut.spice cosim vectors

netlists: $(NETLISTS)

# Netlist each leaf cell as a subcircuit. xschem wants a writable ~/.xschem,
# and many instances started together need the in-memory undo buffer.
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build -N $*.spice $<
	@test -s $@
	@if grep -Eq '\bnet[0-9]+\b' $@; then \
	  echo "$@: unlabelled net, every device pin needs a named net"; rm -f $@; exit 1; fi

# Cut the clamp loop of the amplifier for its loop-gain bench
build/vicsa_sa_cut.spice: build/vicsa_sa.spice tools/cut_clamp.py
	$(PYTHON) tools/cut_clamp.py $< $@

cosim: $(COSIM)

# Build the logic for d_cosim. vlnggen names its library after the first .v
# file, and there is none, so the library comes out as .so and is renamed.
$(COSIM): rtl/vicsa_cal.sv bench/vicsa_cal_cosim.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen ../../rtl/vicsa_cal.sv ../../bench/vicsa_cal_cosim.sv > vlnggen.log 2>&1
	@test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

vectors: $(VECTORS)

build/bench/%_vectors.txt: vicsa/pattern.py
	$(PYTHON) -m vicsa.pattern $* $@

# Run the macro at typical, with the logic acting
sim: all
	signoff sim signoff/vicsa.toml macro --corner tt --samples 0 -j 2 --out build/sim

check: check-logic check-python

check-logic:
	@mkdir -p build/tests
	iverilog -g2012 -Wall -o build/tests/cal_search.vvp rtl/vicsa_cal.sv tests/logic/tb_cal_search.sv
	vvp -n build/tests/cal_search.vvp

check-python:
	$(PYTHON) -m unittest discover -s tests -v

clean:
	rm -rf build
