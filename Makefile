# Tafra build and sign-off

SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

BUILD := build
LEAVES := bgr_core bgr_amp bgr_startup vref_filter vref_buf vref_decap
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CORNER ?= tt

.PHONY: all setup netlist logic test pytest signoff wake clean gds extract check-npn datasheet flow wake-notice \
  record-startup-skew record-drift-ratio record-mismatch-terms record-ramp record-mismatch-corners record-crossings record-modes record-clock-range

all: netlist logic $(BUILD)/bgr/bgr.spice $(BUILD)/bgr/bgr.gds

# SETUP
# Debian and PyPI packages, installed once per checkout.
setup: $(BUILD)/setup.done

$(BUILD)/setup.done: tools/setup.sh requirements.txt
	bash tools/setup.sh
	mkdir -p $(BUILD) && touch $@

# LEAF NETLISTS
# xschem writes a top-level netlist with the .subckt lines commented out, so they are restored here.
netlist: $(LEAVES:%=$(BUILD)/xschem/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch | $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(BUILD)/xschem -N $*.spice.tmp $< >$(BUILD)/xschem/$*.log 2>&1
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(BUILD)/xschem/$*.spice.tmp >$@
	rm -f $(BUILD)/xschem/$*.spice.tmp
	grep -q '^\.subckt $* ' $@

$(BUILD)/xschem $(BUILD)/home/.xschem $(BUILD)/bgr:
	mkdir -p $@

# DRAWN CORE
# The core's schematic for LVS and its own sign-off: the three leaves and the level that joins them.
$(BUILD)/bgr/bgr.spice: $(BUILD)/xschem/bgr_core.spice $(BUILD)/xschem/bgr_amp.spice $(BUILD)/xschem/bgr_startup.spice spice/bgr.spice | $(BUILD)/bgr
	cat $^ >$@

# DRAWN LAYOUT
# Magic draws the core into a fresh folder, since it would load a stale bgr.mag in place of the script's cell.
# Magic writes rppd without EXTBlock, which is added to the copy that sign-off reads.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON)

gds: $(BUILD)/bgr/bgr.gds

$(BUILD)/bgr/bgr.gds: layout/bgr.tcl layout/extblock.py | $(BUILD)/bgr
	rm -rf $(BUILD)/magic && mkdir -p $(BUILD)/magic
	cd $(BUILD)/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/bgr.tcl </dev/null >magic.log 2>&1
	test -s $(BUILD)/magic/bgr.gds
	$(KLAYOUT_PYTHON) layout/extblock.py $(BUILD)/magic/bgr.gds $@

extract: $(BUILD)/extracted/bgr.spice

$(BUILD)/extracted/bgr.spice: $(BUILD)/bgr/bgr.gds $(BUILD)/bgr/bgr.spice
	signoff extract signoff/bgr.toml bgr

# LVS merges parallel units, so the npn counts on each net are checked apart.
check-npn: $(BUILD)/extracted/bgr.spice
	$(PYTHON) tools/count_npn.py $< --expect va,VSS=16 --expect xcore_ve,VSS=128 --expect xstart_det,VSS=1

# MAIN JOB
# The wake bench at one corner, its figures and a plot of VREF and READY.
wake: wake-notice setup all
	set -o pipefail; signoff sim signoff/tafra.toml wake --corner $(CORNER) | tee $(BUILD)/wake_$(CORNER).txt
	$(PYTHON) tools/plot_wake.py $(BUILD)/signoff/tafra.sim.wake $(BUILD)/wake_$(CORNER).png

wake-notice:
	@echo "make wake: the wake bench at $(CORNER), the whole macro with the drawn core extracted and the sequencer"
	@echo "in d_cosim, from PD release to 60 kicks after READY; about 8 minutes on one core, most of it the bench"

# RECORDED RUNS
# Longer sweeps of the design review, run by hand; their results are kept in doc/design_notes.rst.
CORES ?= 2

# The seeds run goes on after a failed skew run, and the target fails at the end.
record-startup-skew: all
	status=0; \
	CORES=$(CORES) bash tools/bgr_runs.sh skew || status=1; \
	CORES=$(CORES) bash tools/bgr_runs.sh seeds 40 || status=1; \
	exit $$status

record-drift-ratio: all
	CORES=$(CORES) bash tools/bgr_runs.sh ratio

record-mismatch-terms: all
	CORES=$(CORES) bash tools/bgr_runs.sh groups 40

# Start-up and VREF spread over 40 seeds at the slow and fast corners.
record-mismatch-corners: all
	mkdir -p $(BUILD)/records
	set -o pipefail; status=0; \
	signoff sim signoff/tafra.toml startup --corner slow,fast --samples 40 -j $(CORES) | tee $(BUILD)/records/startup_seeds.txt || status=1; \
	signoff sim signoff/tafra.toml mismatch --corner slow,fast --samples 40 -j $(CORES) | tee $(BUILD)/records/mismatch_corners.txt || status=1; \
	exit $$status

# The wake at the ends of the clock range, at slow and fast, with the ADC's kicks at 20 MS/s.
CLOCK_RANGE ?= 18e6,25e6

record-clock-range: all
	mkdir -p $(BUILD)/records
	set -o pipefail; signoff sim tools/records.toml wake --corner slow,fast --at clock_frequency=$(CLOCK_RANGE) \
	  -j $(CORES) | tee $(BUILD)/records/clock_range.txt

# Each block's shortest benches once at the crossed corners of tools/crossings.toml.
CROSSINGS := ss_low_hot,ff_low_hot,ff_high_cold,ss_fastpassive_low_cold,ff_slowpassive_high_hot,sf_low_cold,fs_low_cold,sf_high_hot,fs_high_hot
CROSSING_BENCHES ?= core_loop trip startup loop psrr line supply_ramp kick wake

record-crossings: all
	mkdir -p $(BUILD)/records
	set -o pipefail; failed=""; \
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim tools/crossings.toml $$bench --corner $(CROSSINGS) -j $(CORES) | tee $(BUILD)/records/crossings_$$bench.txt || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossing benches that failed:$$failed"; exit 1; fi

# Short power-down (mode 1), PD pulsed during a wake (mode 2) and a supply dip (mode 3).
record-modes: all
	mkdir -p $(BUILD)/records
	set -o pipefail; signoff sim tools/records.toml modes --corner tt,slow --at mode=1,2,3 -j $(CORES) | tee $(BUILD)/records/modes.txt

# The whole macro on a supply ramp with PD low, the clock and the kicks running, one corner a job.
RAMP ?= 1e-4
RAMP_STATES ?= zero
RAMP_SETTLE ?= 12e-6
RAMP_CORNERS ?= tt slow fast

record-ramp: all
	mkdir -p $(BUILD)/records
	status=0; \
	for corner in $(RAMP_CORNERS); do \
	  $(PYTHON) tools/ramp_check.py --corner $$corner --ramp $(RAMP) --settle $(RAMP_SETTLE) --states $(RAMP_STATES) --seeds 1 \
	    --work $(abspath $(BUILD))/ramp/$$corner >$(BUILD)/records/ramp_$$corner.txt 2>&1 & \
	done; \
	for job in $$(jobs -p); do wait $$job || status=1; done; \
	for corner in $(RAMP_CORNERS); do cat $(BUILD)/records/ramp_$$corner.txt; done; \
	exit $$status

# SIGN-OFF AND TESTS
pytest: setup all
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, since the macro's wake runs leave most cores idle near the end.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: setup all
	mkdir -p $(BUILD)/signoff && commit=$$(git rev-parse --short HEAD) && changes=$$(git status --porcelain) && \
	  { echo "commit = $$commit"; echo "tree = $$(test -z "$$changes" && echo clean || echo modified)"; for config in $(SIGNOFF_CONFIGS); do echo "command = signoff run $$config"; done; } >$(BUILD)/signoff/run.txt
	status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config >$(BUILD)/$$(basename $$config .toml).signoff.log 2>&1 & \
	done; \
	for job in $$(jobs -p); do wait $$job || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do cat $(BUILD)/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

test: setup all
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory datasheet
	@echo '--- signoff/pending: open items ---'
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf $(BUILD) spec

# DATASHEET
# The table and plots of a finished sign-off run, from its folder alone.
SIGNOFF_RUN ?= $(BUILD)/signoff

datasheet: setup
	mkdir -p $(BUILD)/datasheet
	$(KLAYOUT_PYTHON) tools/layout_png.py $(SIGNOFF_RUN)/bgr/cells/bgr/flat.gds $(BUILD)/datasheet/bgr_layout.png
	$(PYTHON) tools/datasheet.py --run $(SIGNOFF_RUN) --layout $(BUILD)/datasheet/bgr_layout.png

# LOGIC
COSIM := $(BUILD)/cosim
GATES := $(BUILD)/gates
STDCELL := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen

logic: $(COSIM)/tafra_seq_cosim.so $(GATES)/tafra_seq_gates.spice

# vlnggen names the library after its first source ending in .v, so the wrapper is linked in under that name.
$(COSIM)/tafra_seq_cosim.so: rtl/tafra_seq_cosim.sv rtl/tafra_seq.sv | $(COSIM)
	rm -rf $@ $(COSIM)/tafra_seq_cosim_obj_dir
	ln -sf ../../rtl/tafra_seq_cosim.sv $(COSIM)/tafra_seq_cosim.v
	cd $(COSIM) && ngspice -b $(VLNGGEN) -- --default-language 1800-2017 --top-module tafra_seq_cosim \
	  tafra_seq_cosim.v ../../rtl/tafra_seq.sv >vlnggen.log 2>&1
	test -f $@

$(GATES)/tafra_seq_gates.v: rtl/tafra_seq.sv rtl/synth.ys | $(GATES)
	ln -sf $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(GATES)/stdcell.lib
	yosys -q -l $(GATES)/synth.log -s rtl/synth.ys

$(GATES)/tafra_seq_gates.spice: $(GATES)/tafra_seq_gates.v tools/gates2spice.py
	$(PYTHON) tools/gates2spice.py $< --cells $(STDCELL)/spice/sg13g2_stdcell.spice -o $@

$(COSIM) $(GATES):
	mkdir -p $@

# FLOW
# The sequencer through the kit's stock OpenROAD flow, from its RTL to the routed design.
flow:
	$(PYTHON) flow/run.py $(BUILD)/flow
