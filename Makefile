PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
export PDK = ihp-sg13g2
export TMPDIR = /tmp

CONFIG := signoff/thermometer.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
RTL := rtl/sequencer.sv rtl/decoder.sv

MODE ?= fast
TEMP ?= 25
VDD ?= 1.08
CORNER ?= typical
JOBS ?=
SIM_JOBS = $(if $(JOBS),-j $(JOBS))
CONVERT_BENCH = $(if $(filter fine,$(MODE)),convert_fine,$(if $(filter fast,$(MODE)),convert,$(error MODE is fast or fine)))
PROCESS_CORNERS := typical,slow,fast,sf,fs

.PHONY: all netlists cosim test typical corners mc mc_fine freeze dnl_step slope convergence crossings model calibration flow clean

all: netlists cosim

include layout/layout.mk layout/rules.mk

# LEAF CELLS
netlists: $(CELL_NETLISTS) build/cells/all.spice

# xschem wants its own folder under HOME, and undo in memory when several start at once
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/cells -N $*.spice $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

build/cells/all.spice: $(CELL_NETLISTS)
	cat $^ >$@

# CO-SIMULATED LOGIC
COSIM := build/cosim/convert_top.vvp build/cosim/convert_fine_top.vvp build/cosim/convert_ref_top.vvp
cosim: $(COSIM)

build/cosim/convert_top.vvp: DEFINES :=
build/cosim/convert_fine_top.vvp: DEFINES := -DCONVERT_FINE
build/cosim/convert_ref_top.vvp: DEFINES := -DCONVERT_REF
$(COSIM): benches/cosim/convert_top.sv $(RTL)
	@mkdir -p build/cosim
	iverilog -g2012 $(DEFINES) -o $@ $^

# TESTS AND SIGN-OFF
test: all layout rules
	python3 -m pytest -q tests
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

# WHOLE-CIRCUIT RUNS OUTSIDE CI
# signoff sim extracts the drawn blocks from their GDS, so every run needs the layout as well as the
# cell netlists and the co-simulated logic.
SIMULATION_INPUTS := all layout

typical: $(SIMULATION_INPUTS)
	signoff sim $(CONFIG) $(CONVERT_BENCH) --corner typical --samples 0 --at temp=$(TEMP) \
	  --out build/runs/typical

corners: $(SIMULATION_INPUTS)
	signoff sim $(CONFIG) $(CONVERT_BENCH) $(SIM_JOBS) --corner $(PROCESS_CORNERS) --samples 0 \
	  --at vdd=1.08,1.2,1.32 --at temp=0,25,50,75,100 --out build/runs/corners

mc: $(SIMULATION_INPUTS)
	signoff sim $(CONFIG) convert --corner slow --samples 30 --at vdd=$(VDD) --out build/runs/mc

# A few fine conversions with mismatch at ss, 1.08 V, 0 and 100 C. The specification's mismatch row is
# on fast mode, so this run adds a fine-mode row with three samples to a copy of the configuration.
MC_FINE_CONFIG := build/runs/mc_fine.toml
mc_fine: $(SIMULATION_INPUTS)
	@mkdir -p build/runs
	cat $(CONFIG) benches/fine_mismatch_row.toml >$(MC_FINE_CONFIG)
	signoff sim $(MC_FINE_CONFIG) convert_fine $(SIM_JOBS) --corner slow --samples 3 --at temp=0,100 \
	  --out build/runs/mc_fine

# The freeze sweep and the dnl deck's step against a 1 ps gear run, at typical, at fast and at ff
# with 1.32 V and 0 C, where the TDC runs fastest.
TDC_CORNERS := typical fast fast,temp=0
freeze: $(SIMULATION_INPUTS)
	python3 scripts/freeze_sweep.py build/freeze --jobs 4 --corner $(TDC_CORNERS)

dnl_step: $(SIMULATION_INPUTS)
	python3 scripts/dnl_step.py build/dnl_step --jobs 3 --corner $(TDC_CORNERS)

slope: $(SIMULATION_INPUTS)
	signoff sim $(CONFIG) slope --corner typical --samples 0 --out build/runs/slope

convergence: $(SIMULATION_INPUTS)
	signoff sim $(CONFIG) convergence --corner typical,slow --samples 0 --out build/runs/convergence

# The model's calibrated error from 0 to 100 C at one corner; MODEL_VDD overrides the corner's supply.
model: $(SIMULATION_INPUTS)
	python3 -m fundelaythermometer.model --mode $(MODE) --corner $(CORNER) $(if $(MODEL_VDD),--vdd $(MODEL_VDD))

# The calibration constants from the model, which rewrite rtl/calibration_constants.svh and the
# recorded block runs of the model tests.
calibration: $(SIMULATION_INPUTS)
	python3 scripts/calibration_constants.py --out build/runs/calibration

# DATASHEET PLOTS
# dnl_record runs 30 mismatch samples of the dnl deck at typical, each of which writes its 64 bin
# widths to dnl_bins.txt. The plots reuse the corner runs and the dnl samples already in build/runs,
# because the corner runs take hours. Remove their folders to make them again.
# A corner run that stops can end signoff sim with an error, so the plots go on once the folder exists,
# and the script lists every run that gave no code and fails on a run folder that it cannot read.
CORNER_RUNS := build/runs/corners/spec/convert
DNL_RUNS := build/runs/dnl_plot/spec/dnl
.PHONY: dnl_record plots

dnl_record: $(SIMULATION_INPUTS)
	signoff sim $(CONFIG) dnl $(SIM_JOBS) --corner typical --samples 30 --out build/runs/dnl_plot

plots: $(SIMULATION_INPUTS)
	@test -d $(DNL_RUNS) || $(MAKE) --no-print-directory dnl_record
	@test -d $(CORNER_RUNS) || $(MAKE) --no-print-directory corners MODE=fast || test -d $(CORNER_RUNS)
	python3 scripts/datasheet_plots.py --corners $(CORNER_RUNS) --dnl $(DNL_RUNS) --out doc/plots

# The crossings of the ranges beyond the locked corners: ss at 1.32 V and 0 C, ff at 1.08 V and 100 C,
# and ff at 1.32 V and 0 C, where the TDC and its counters run fastest. Each run goes on after a
# failure, and the target fails at the end if any run did.
# crossing_runs: configuration, bench, its ss corner, its ff corner
define crossing_runs
signoff sim $(1) $(2) --corner $(3) --samples 0 --at vdd=1.32 --out build/runs/crossings/$(2)-ss-1v32 || failed=1; \
signoff sim $(1) $(2) --corner $(4) --samples 0 --at vdd=1.08 --out build/runs/crossings/$(2)-ff-1v08 || failed=1; \
signoff sim $(1) $(2) --corner $(4) --samples 0 --at temp=0 --out build/runs/crossings/$(2)-ff-0c || failed=1;
endef
CROSSING_BENCHES := convert convert_ref dnl latch_resolve
crossings: $(SIMULATION_INPUTS)
	@failed=0; \
	$(foreach bench,$(CROSSING_BENCHES),$(call crossing_runs,$(CONFIG),$(bench),slow,fast)) \
	$(call crossing_runs,signoff/sense_ring.toml,lap,ss,ff) \
	$(call crossing_runs,signoff/tdc.toml,ring,ss,ff) \
	exit $$failed

# The routed controller's picture for the datasheet, from the GDS of make flow.
FLOW_GDS := build/flow/orfs/results/ihp-sg13g2/controller/base/6_final.gds
doc/controller_layout.png: layout/core_picture.py
	@test -f $(FLOW_GDS) || $(MAKE) --no-print-directory flow
	klayout -zz -r layout/core_picture.py -rd output=$@ -rd pixels=480 -rd gds=$(FLOW_GDS)

# The controller through the kit's stock OpenROAD flow, as the flow bench runs it. The flow's own make lvs
# fails as installed, so it is not called.
flow:
	SIGNOFF_DIR=build/flow python3 scripts/flow.py

clean:
	rm -rf build
