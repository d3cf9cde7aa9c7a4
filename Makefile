# Vicsa build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)

COSIM := build/cosim/vicsa_cal_cosim.so
OFFSET_COSIM := build/cosim/vicsa_offset_cosim.so
VECTORS := $(foreach bench,macro access standby recal reset_write reset_read offset restart,build/bench/$(bench)_vectors.txt)

.PHONY: all netlists cosim vectors check check-logic check-python sim convergence crossings residual-cross sense-diagnostics recalibrate reset-in-write staircase sweep flow clean

all: netlists build/vicsa_sa_cut.spice cosim vectors layout build/bench/vicsa_core_wl_off.sp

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

cosim: $(COSIM) $(OFFSET_COSIM)

# Build the logic for d_cosim. vlnggen names its library after the first .v
# file, and there is none, so the library comes out as .so and is renamed.
$(COSIM): rtl/vicsa_cal.sv benches/cosim/vicsa_cal_cosim.sv
	rm -rf build/cosim/cal
	mkdir -p build/cosim/cal
	cd build/cosim/cal && ngspice -b vlnggen ../../../rtl/vicsa_cal.sv ../../../benches/cosim/vicsa_cal_cosim.sv > vlnggen.log 2>&1
	@test -f build/cosim/cal/.so || { tail -20 build/cosim/cal/vlnggen.log; exit 1; }
	mv build/cosim/cal/.so $@

# Build the logic with the offset bench's search instrument the same way.
# ngspice cannot load two Verilator models in one run, so the two share one.
$(OFFSET_COSIM): rtl/vicsa_cal.sv benches/cosim/vicsa_trip_search.sv benches/cosim/vicsa_offset_cosim.sv
	rm -rf build/cosim/offset
	mkdir -p build/cosim/offset
	cd build/cosim/offset && ngspice -b vlnggen ../../../rtl/vicsa_cal.sv ../../../benches/cosim/vicsa_trip_search.sv \
	  ../../../benches/cosim/vicsa_offset_cosim.sv > vlnggen.log 2>&1
	@test -f build/cosim/offset/.so || { tail -20 build/cosim/offset/vlnggen.log; exit 1; }
	mv build/cosim/offset/.so $@

# Copy the core with its word lines held low for the offset bench
build/bench/vicsa_core_wl_off.sp: spice/vicsa_core.sp tools/core_wl_off.py
	@mkdir -p build/bench
	$(PYTHON) tools/core_wl_off.py $< $@

vectors: $(VECTORS)

build/bench/%_vectors.txt: vicsa/pattern.py
	$(PYTHON) -m vicsa.pattern $* $@

# Draw the column slice in Magic. The target shares its name with the
# layout folder, so it must stay phony.
.PHONY: layout
layout: build/layout/vicsa_slice.gds build/vicsa_slice.spice

build/layout/vicsa_slice.gds: layout/vicsa_slice.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc $< < /dev/null

# Join the slice's LVS netlist. The drawn column has no estimated wire
# capacitors, so they are left out.
SLICE_LEAVES := $(foreach cell,bitcell precharge wdrv muxleg sa,build/vicsa_$(cell).spice)

build/vicsa_slice.spice: spice/vicsa_slice.sp spice/vicsa_column.sp $(SLICE_LEAVES)
	{ cat spice/vicsa_slice.sp; grep -v '^[cC]' spice/vicsa_column.sp; cat $(SLICE_LEAVES); } > $@

# Run the macro at typical, with the logic acting. signoff exits 1 both when a
# row misses its limit and when a run fails, so its output decides: missed rows
# are listed, and only a run without figures fails make.
SIM_OUT ?= build/sim

sim: all
	@mkdir -p $(dir $(SIM_OUT))
	signoff sim signoff/vicsa.toml macro --corner tt --samples 0 -j 2 --out $(SIM_OUT) | tee $(SIM_OUT).log
	@$(PYTHON) tools/sim_status.py $(SIM_OUT).log macro

# Run benches as configured and again with trtol and every step ceiling halved,
# then list how far each figure moves. Outside CI. signoff takes no single
# mismatch sample, so rows with samples run two.
CONVERGENCE_BENCHES ?= access sense
CONVERGENCE_CORNERS ?= tt,fs_hot
CONVERGENCE_SAMPLES ?= 2
CONVERGENCE_OUT ?= build/convergence
JOBS ?= 2

convergence: all
	@mkdir -p $(CONVERGENCE_OUT)
	signoff sim signoff/vicsa.toml $(CONVERGENCE_BENCHES) --corner $(CONVERGENCE_CORNERS) \
	  --samples $(CONVERGENCE_SAMPLES) -j $(JOBS) --out $(CONVERGENCE_OUT)/configured | tee $(CONVERGENCE_OUT)/configured.log
	signoff sim signoff/vicsa.toml $(CONVERGENCE_BENCHES) --corner $(CONVERGENCE_CORNERS) \
	  --samples $(CONVERGENCE_SAMPLES) -j $(JOBS) -D trtol=0.5 -D step_scale=0.5 --out $(CONVERGENCE_OUT)/halved \
	  | tee $(CONVERGENCE_OUT)/halved.log
	@status=0; $(PYTHON) tools/convergence.py $(CONVERGENCE_OUT)/configured $(CONVERGENCE_OUT)/halved \
	  > $(CONVERGENCE_OUT)/moves.txt || status=$$?; cat $(CONVERGENCE_OUT)/moves.txt; exit $$status

# Run each block's shortest bench once at the crossed corners of
# benches/crossings.toml. Outside CI. The corner's temperature is given again
# with --at, or the access row's own 0 and 85 C would replace it.
CROSSINGS_BENCHES ?= snm write cell sa_loop startup timing access
CROSSINGS ?= ss_cold_rc_low:0 ff_hot_rc_high:85 fs_cold:0 sf_hot:85
CROSSINGS_OUT ?= build/crossings

crossings: all
	@mkdir -p $(CROSSINGS_OUT)
	@status=0; for crossing in $(CROSSINGS); do \
	  corner=$${crossing%:*}; temp=$${crossing#*:}; \
	  echo "== $$corner at $$temp C"; \
	  signoff sim benches/crossings.toml $(CROSSINGS_BENCHES) --corner $$corner --at temp=$$temp \
	    --samples 0 -j $(JOBS) --out $(CROSSINGS_OUT)/$$corner | tee $(CROSSINGS_OUT)/$$corner.log; \
	  $(PYTHON) tools/sim_status.py $(CROSSINGS_OUT)/$$corner.log $(CROSSINGS_BENCHES) || status=1; \
	done; exit $$status

# Read the residual with codes found at the far ends of the temperature and
# supply ranges, at every corner. Outside CI: it more than doubles a sense
# sample's time.
CROSS_SAMPLES ?= 4
CROSS_OUT ?= build/residual_cross

# Run the sense bench at every corner with one of its on-request switches:
# $(1) the switch, $(2) the output folder, $(3) the sample count
define sense_on_request
@mkdir -p $(2)
$(1)=1 signoff sim signoff/vicsa.toml sense --corner tt,ss_cold,ff_hot,sf_cold,fs_hot \
  --samples $(3) -j $(JOBS) --out $(2) | tee $(2).log
@$(PYTHON) tools/sim_status.py $(2).log sense
endef

residual-cross: all
	$(call sense_on_request,VICSA_SENSE_CROSS,$(CROSS_OUT),$(CROSS_SAMPLES))

# The trim step at full scale (lsb_ua, full_scale_ua) and the move of the
# decision under a strobe 0.5 ns late (settle_ua), searched in every sense
# sample beside the rows' figures. Outside CI: it takes about as many reads
# again as the rows' figures.
DIAGNOSTICS_SAMPLES ?= 16
DIAGNOSTICS_OUT ?= build/sense_diagnostics

sense-diagnostics: all
	$(call sense_on_request,VICSA_SENSE_DIAGNOSTICS,$(DIAGNOSTICS_OUT),$(DIAGNOSTICS_SAMPLES))

# Calibrate at one end of the supply range, write, step every supply to the
# other end, request a new search and read the words back, at typical.
# Outside CI. RECAL_AT="--at vdd_start=1.95 --at vdd_end=1.3" runs the
# opposite step.
RECAL_AT ?=
RECAL_OUT ?= build/recal

recalibrate: all
	@mkdir -p $(dir $(RECAL_OUT))
	signoff sim benches/recal.toml recal --corner tt --samples 0 -j $(JOBS) $(RECAL_AT) --out $(RECAL_OUT) \
	  | tee $(RECAL_OUT).log
	@$(PYTHON) tools/sim_status.py $(RECAL_OUT).log recal

# Assert RST_N 3 ns into a write and, in the second bench, into a read, let
# the logic search again after release, and read every word back, at typical.
# Outside CI.
RESET_OUT ?= build/reset_in_write

reset-in-write: all
	@mkdir -p $(dir $(RESET_OUT))
	signoff sim benches/reset.toml reset_write reset_read --corner tt --samples 0 -j $(JOBS) --out $(RESET_OUT) \
	  | tee $(RESET_OUT).log
	@$(PYTHON) tools/sim_status.py $(RESET_OUT).log reset_write reset_read

# Search the trip at every trim magnitude of both signs at 1.3 V, at typical
# and fs_hot. Outside CI.
STAIRCASE_CORNERS ?= tt,fs_hot
STAIRCASE_OUT ?= build/staircase

staircase: all
	@mkdir -p $(dir $(STAIRCASE_OUT))
	signoff sim benches/staircase.toml staircase --corner $(STAIRCASE_CORNERS) --at vdd=1.3 --samples 0 \
	  -j $(JOBS) --out $(STAIRCASE_OUT) | tee $(STAIRCASE_OUT).log
	@$(PYTHON) tools/sim_status.py $(STAIRCASE_OUT).log staircase

# Sweep the supply for the datasheet's curves: access at typical and at the
# slow corner's own 0 C, read energy at typical, and the read-error model at
# both. Outside CI. Each part leaves its log and table under SWEEP_OUT, and
# tools/sweep_table.py gathers every figure, failures too.
SWEEP_SUPPLIES ?= 1.3,1.5,1.8,1.95
SWEEP_PARTS ?= access_tt access_ss_cold macro_tt model_tt model_ss_cold
SWEEP_OUT ?= build/sweep

sweep: all
	@mkdir -p $(SWEEP_OUT)
	@status=0; for part in $(SWEEP_PARTS); do \
	  bench=$${part%%_*}; corner=$${part#*_}; \
	  case $$corner in tt) temp=27 ;; ss_cold) temp=0 ;; *) echo "sweep: no temperature for $$corner"; exit 1 ;; esac; \
	  echo "== $$bench at $$corner, $$temp C"; \
	  signoff sim signoff/vicsa.toml $$bench --corner $$corner --at vdd=$(SWEEP_SUPPLIES) --at temp=$$temp \
	    --samples 0 -j $(JOBS) --out $(SWEEP_OUT)/$$part | tee $(SWEEP_OUT)/$$part.log; \
	  $(PYTHON) tools/sim_status.py $(SWEEP_OUT)/$$part.log $$bench || status=1; \
	done; \
	$(PYTHON) tools/sweep_table.py $(SWEEP_OUT) $(SWEEP_PARTS) > $(SWEEP_OUT)/sweep.csv || status=1; \
	cat $(SWEEP_OUT)/sweep.csv; exit $$status

# Take the calibration logic through the stock OpenROAD flow, as the flow
# bench does, into build/flow
flow:
	$(PYTHON) flow/vicsa_flow.py

check: check-logic check-python

check-logic:
	@mkdir -p build/tests
	iverilog -g2012 -Wall -o build/tests/cal_search.vvp rtl/vicsa_cal.sv tests/logic/tb_cal_search.sv
	vvp -n build/tests/cal_search.vvp
	iverilog -g2012 -Wall -o build/tests/trip_search.vvp benches/cosim/vicsa_trip_search.sv tests/logic/tb_trip_search.sv
	vvp -n build/tests/trip_search.vvp

check-python:
	$(PYTHON) -m unittest discover -s tests -v

clean:
	rm -rf build
