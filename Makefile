# armfast-ldo
BENCHES := regulate accuracy load_step loop psrr startup bias_startup quiescent noise en_trip
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all benches test pytest signoff tables plots clean

all: benches

# MAIN JOB
# Every bench once at the typical corner, then the table of results.
benches:
	@mkdir -p build
	@rm -f build/table.tt.md
	@set -e; for bench in $(BENCHES); do \
		signoff sim signoff/ldo.toml $$bench --corner tt > build/$$bench.tt.txt || { cat build/$$bench.tt.txt; exit 1; }; \
		cat build/$$bench.tt.txt; \
		if [ -f build/table.tt.md ]; then tail -n +3 build/signoff/ldo.sim.$$bench/spec/table.md >> build/table.tt.md; \
		else cat build/signoff/ldo.sim.$$bench/spec/table.md > build/table.tt.md; fi; \
	done
	@cat build/table.tt.md

# CHECKS
test: pytest signoff

pytest: tables
	$(PYTHON) -m pytest tests -q

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# The gm/ID tables are generated, never committed.
tables:
	$(PYTHON) -m armfast.gmid build

plots:
	$(PYTHON) doc/plots.py build/signoff/ldo/spec

clean:
	rm -rf build
