# armfast-ldo
BENCHES := regulate accuracy operating load_step loop psrr startup bias_startup quiescent noise en_trip sel_trip model budget trim_search trim logic flow
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: all benches test pytest gds model rules blocks figure logic flow signoff tables plots crossings clean

all: benches

# MAIN JOB
# Every bench once at the typical corner, then the table of results.
benches: gds
	@mkdir -p build
	@rm -f build/table.tt.md
	@set -e; for bench in $(BENCHES); do \
		signoff sim signoff/ldo.toml $$bench --corner tt > build/$$bench.tt.txt || { cat build/$$bench.tt.txt; exit 1; }; \
		cat build/$$bench.tt.txt; \
		if [ -f build/table.tt.md ]; then tail -n +3 build/signoff/ldo.sim.$$bench/spec/table.md >> build/table.tt.md; \
		else cat build/signoff/ldo.sim.$$bench/spec/table.md > build/table.tt.md; fi; \
	done
	@cat build/table.tt.md

# LAYOUT
# The GDS is generated, never committed; PCells come from the kit's KLayout library.
gds:
	$(PYTHON) layout/ldo_core.py
	$(PYTHON) layout/ldo_channel2.py

# MODEL
# The model bench compiles its own copy in its run folder; this one is for chip-level decks.
model:
	@mkdir -p build/model
	openvaf model/armfast_ldo.va -o build/model/armfast_ldo.osdi

rules: gds
	$(PYTHON) layout/rules.py build/gds/ldo_core.gds --cell ldo_core
	$(PYTHON) layout/rules.py build/gds/ldo_channel2.gds --cell ldo_channel2

# Each drawn block on its own, before the core's own checks.
blocks: gds
	signoff run layout/blocks.toml --only drc,lvs

figure: gds
	$(PYTHON) layout/plot.py build/gds/ldo_core.gds doc/figures/ldo_core.png --width 1000 --height 500
	$(PYTHON) layout/plot.py build/gds/ldo_channel2.gds doc/figures/ldo_channel2.png --width 1000 --height 560

# LOGIC
# The trim logic goes through the flow's own synthesis, so the simulated gates are the ones it places.
# abc hangs under a long TMPDIR, so synthesis gets /tmp.
SYNTH_HOME := $(CURDIR)/build/logic/orfs
logic:
	TMPDIR=/tmp $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(SYNTH_HOME) NUM_CORES=2 synth
	$(PYTHON) armfast/gates.py $(SYNTH_HOME)/results/ihp-sg13g2/ldo_trim/base/1_2_yosys.v $(STDCELL_SPICE) \
		build/logic/ldo_trim.sp

# The whole flow once, outside the sign-off, for work by hand.
flow:
	$(PYTHON) benches/flow.py build/flow

# CHECKS
test: pytest model rules blocks signoff

pytest: tables
	$(PYTHON) -m pytest tests -q

signoff: gds logic
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# CORNER CROSSINGS
# The short benches once at each crossing, outside CI, then doc/crossings.md.
CROSSINGS := ss_cold_hv ff_hot_lv ss_bcs ff_wcs ff_cold_lv
CROSSING_BENCHES := accuracy operating loop load_step en_trip bias_startup

# The next run of a bench overwrites its folder, so its tables are copied out after every run.
# A miss is only recorded, while a crash or a silent run fails the target once every run is done.
crossings:
	@rm -rf build/crossings
	@failed=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		out=build/crossings/$$corner/$$bench; run=build/signoff/ldo_crossings.sim.$$bench; \
		mkdir -p $$out; rm -rf $$run; \
		signoff sim crossings/ldo_crossings.toml $$bench --corner $$corner > $$out/output.txt 2>&1; \
		echo $$? > $$out/exit_status; \
		cat $$out/output.txt; \
		for file in values.csv table.md; do if [ -f $$run/spec/$$file ]; then cp $$run/spec/$$file $$out/; fi; done; \
		if [ "$$(cat $$out/exit_status)" -gt 1 ] || [ ! -s $$out/output.txt ]; then echo "crossings: $$bench at $$corner failed"; failed=1; fi; \
	done; done; \
	$(PYTHON) crossings/record.py $(CROSSING_BENCHES) || failed=1; \
	exit $$failed

# The gm/ID tables are generated, never committed.
tables:
	$(PYTHON) -m armfast.gmid build

plots:
	$(PYTHON) doc/plots.py build/signoff/ldo/spec

clean:
	rm -rf build
