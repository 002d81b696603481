# armfast-ldo
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# What the decks include, defined before any rule names them as prerequisites: make expands a
# rule's prerequisites when it reads the rule, so a later definition would leave them empty.
GDS := build/gds/ldo_core.gds build/gds/ldo_channel2.gds
LOGIC := build/logic/ldo_trim.sp

# Names of the [[bench]] or [[corner]] tables of a configuration, in file order
names = $(shell awk '/^\[/ { inside = ($$1 == "[[$(1)]]") } inside && $$1 == "name" { split($$0, word, "\""); print word[2] }' $(2))

# Every bench of the sign-off
BENCHES := $(call names,bench,signoff/ldo.toml)

# Parallel runs of signoff sim and signoff run (default: every core). Four side by side were
# timed against eight on the whole spec check and were slower (design note "CI time").
JOBS ?=
JOBS_OPTION := $(if $(JOBS),-j $(JOBS))

.PHONY: all venv benches test pytest gds model rules blocks figure logic flow signoff tables plots crossings clean

.DELETE_ON_ERROR:

all: benches

# PYTHON
# The system's Python refuses pip installs (PEP 668), so the packages go into build/venv, made
# from the system's interpreter, and its bin comes first on PATH because the benches' scripts run
# as python3. VENV is exported so that a fault's build in the sign-off's copy of the project uses
# this same environment.
SYSTEM_PYTHON ?= /usr/bin/python3
VENV ?= $(CURDIR)/build/venv
PYTHON ?= $(VENV)/bin/python3
PACKAGES := numpy==2.5.5 scipy==1.18.1 pytest==9.2.0 matplotlib==3.11.2 gdstk==1.0.3 klayout==0.30.14
VENV_READY := $(VENV)/installed
export VENV
export PATH := $(VENV)/bin:$(PATH)

venv: $(VENV_READY)

$(VENV_READY):
	@test -x "$(SYSTEM_PYTHON)" || { \
		echo "make: $(SYSTEM_PYTHON) is missing; install the system package python3 (apt-get install python3)" >&2; exit 1; }
	@rm -rf "$(VENV)"
	@"$(SYSTEM_PYTHON)" -m venv "$(VENV)" || { rm -rf "$(VENV)"; \
		echo "make: $(SYSTEM_PYTHON) cannot make a virtual environment; install the system package python3-venv (apt-get install python3-venv)" >&2; exit 1; }
	@"$(VENV)/bin/pip" install --quiet --disable-pip-version-check $(PACKAGES) || { rm -rf "$(VENV)"; \
		echo "make: pip could not install $(PACKAGES) into $(VENV)" >&2; exit 1; }
	@"$(VENV)/bin/python3" -c "import numpy, scipy, pytest, matplotlib, gdstk, klayout.db, klayout.lay" || { rm -rf "$(VENV)"; \
		echo "make: the packages in $(VENV) do not import" >&2; exit 1; }
	@touch "$@"

# MAIN JOB
# Every bench once at the typical corner, then the table of results. A bench whose run fails or
# misses a row does not stop the others; make names it after the table and fails.
benches: $(VENV_READY) $(GDS) $(LOGIC)
	@test -n "$(BENCHES)" || { echo "make: no bench found in signoff/ldo.toml" >&2; exit 1; }
	@mkdir -p build
	@rm -f build/table.tt.md
	@failed=""; for bench in $(BENCHES); do \
		signoff sim signoff/ldo.toml $$bench --corner tt $(JOBS_OPTION) > build/$$bench.tt.txt || failed="$$failed $$bench"; \
		cat build/$$bench.tt.txt; \
		if [ ! -f build/signoff/ldo.sim.$$bench/spec/table.md ]; then failed="$$failed $$bench(no table)"; \
		elif [ -f build/table.tt.md ]; then tail -n +3 build/signoff/ldo.sim.$$bench/spec/table.md >> build/table.tt.md; \
		else cat build/signoff/ldo.sim.$$bench/spec/table.md > build/table.tt.md; fi; \
	done; \
	if [ -f build/table.tt.md ]; then cat build/table.tt.md; fi; \
	if [ -n "$$failed" ]; then echo "make: signoff sim failed or missed a row on:$$failed (open rows are in signoff/pending)" >&2; exit 1; fi

# LAYOUT
# The GDS is generated, never committed; PCells come from the kit's KLayout library.
# Channel 2 waits for the core because the kit's PCells are made one KLayout run at a time.
LAYOUT_SOURCES := $(filter-out layout/plot.py layout/rules.py,$(wildcard layout/*.py))

gds: $(GDS)

build/gds/ldo_core.gds: $(LAYOUT_SOURCES) | $(VENV_READY)
	$(PYTHON) layout/ldo_core.py

build/gds/ldo_channel2.gds: $(LAYOUT_SOURCES) build/gds/ldo_core.gds | $(VENV_READY)
	$(PYTHON) layout/ldo_channel2.py

# MODEL
# The model bench compiles its own copy in its run folder; this one is for chip-level decks.
model: build/model/armfast_ldo.osdi

build/model/armfast_ldo.osdi: model/armfast_ldo.va
	@mkdir -p build/model
	openvaf model/armfast_ldo.va -o $@

rules: $(GDS) | $(VENV_READY)
	$(PYTHON) layout/rules.py build/gds/ldo_core.gds --cell ldo_core
	$(PYTHON) layout/rules.py build/gds/ldo_channel2.gds --cell ldo_channel2

# Each drawn block on its own, before the core's own checks.
blocks: $(GDS) | $(VENV_READY)
	signoff run layout/blocks.toml --only drc,lvs

figure: $(GDS) | $(VENV_READY)
	$(PYTHON) layout/plot.py build/gds/ldo_core.gds doc/figures/ldo_core.png --width 1000 --height 500
	$(PYTHON) layout/plot.py build/gds/ldo_channel2.gds doc/figures/ldo_channel2.png --width 1000 --height 560

# LOGIC
# The trim logic goes through the flow's own synthesis, so the simulated gates are the ones it places.
# Synthesis starts afresh whenever the netlist is out of date. abc hangs under a long TMPDIR,
# so synthesis gets /tmp.
SYNTH_HOME := $(CURDIR)/build/logic/orfs

logic: $(LOGIC)

$(LOGIC): rtl/ldo_trim.sv $(wildcard flow/*) armfast/gates.py | $(VENV_READY)
	rm -rf $(SYNTH_HOME)
	TMPDIR=/tmp $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(SYNTH_HOME) NUM_CORES=2 synth
	$(PYTHON) armfast/gates.py $(SYNTH_HOME)/results/ihp-sg13g2/ldo_trim/base/1_2_yosys.v $(STDCELL_SPICE) $@

# The whole flow once, outside the sign-off, for work by hand.
flow: $(VENV_READY)
	$(PYTHON) benches/flow.py build/flow

# CHECKS
test: pytest model rules blocks signoff

pytest: tables | $(VENV_READY)
	$(PYTHON) -m pytest tests -q

signoff: $(VENV_READY) $(GDS) $(LOGIC)
	@set -e; for config in $(CONFIGS); do signoff run $$config $(JOBS_OPTION); done

# CORNER CROSSINGS
# The short benches once at each crossing, outside CI, then doc/crossings.md.
CROSSINGS := $(call names,corner,crossings/ldo_crossings.toml)
CROSSING_BENCHES := accuracy operating loop load_step en_trip bias_startup \
	out2_accuracy out2_loop out2_startup cross_load cross_enable op_states

# The next run of a bench overwrites its folder, so its tables are copied out after every run.
# A miss is only recorded, while a crash or a silent run fails the target once every run is done.
crossings: $(VENV_READY) $(GDS) $(LOGIC)
	@test -n "$(CROSSINGS)" || { echo "make: no crossing found in crossings/ldo_crossings.toml" >&2; exit 1; }
	@rm -rf build/crossings
	@failed=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		out=build/crossings/$$corner/$$bench; run=build/signoff/ldo_crossings.sim.$$bench; \
		mkdir -p $$out; rm -rf $$run; \
		signoff sim crossings/ldo_crossings.toml $$bench --corner $$corner $(JOBS_OPTION) > $$out/output.txt 2>&1; \
		echo $$? > $$out/exit_status; \
		cat $$out/output.txt; \
		for file in values.csv table.md; do if [ -f $$run/spec/$$file ]; then cp $$run/spec/$$file $$out/; fi; done; \
		if [ "$$(cat $$out/exit_status)" -gt 1 ] || [ ! -s $$out/output.txt ]; then echo "crossings: $$bench at $$corner failed"; failed=1; fi; \
	done; done; \
	$(PYTHON) crossings/record.py --crossings "$(CROSSINGS)" $(CROSSING_BENCHES) || failed=1; \
	exit $$failed

# The gm/ID tables are generated, never committed.
GMID_TABLES := $(foreach device,nmos pmos,$(foreach corner,tt ss ff,tables/gmid_$(device)_$(corner).csv))

tables: $(GMID_TABLES)

$(GMID_TABLES) &: armfast/gmid.py | $(VENV_READY)
	$(PYTHON) -m armfast.gmid build

plots: $(VENV_READY)
	$(PYTHON) doc/plots.py build/signoff/ldo/spec

clean:
	rm -rf build
