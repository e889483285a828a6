PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := $(shell find wakrim -name '*.py')
# the driver-supply filter, whose extracted netlist a test simulates
FILTER := $(shell sed -n 's/^cell = "\(rcf_[^"]*\)"/\1/p' signoff/primitives.toml | head -n 1)

.PHONY: all cells gradient cost test pytest signoff clean

all: build/cells/list.txt build/sizing/drivers.json

build/sizing/dac6.json: wakrim/sizing/dac6.py wakrim/spice.py signoff/dac.limits.toml
	$(PYTHON) -m wakrim.sizing.dac6

# the filter's sizing reads its candidates' capm and area from cells/rcf_geometry.txt, which `make cells` refreshes
build/cells/list.txt: build/sizing/dac6.json cells/rcf_geometry.txt $(SOURCES)
	$(PYTHON) -m wakrim.build --out build

# the drivers' delays are simulated on the widths that the build drew, from its reports of the routed array and
# of the drivers
build/sizing/drivers.json: build/cells/list.txt
	$(PYTHON) -m wakrim.sizing.drivers

# refreshes the table of drawn filters, then the committed subcircuits and pin lists from a fresh build
# a fresh build/cells, so that a renamed cell leaves no stale views behind
cells: build/sizing/dac6.json
	$(PYTHON) -m wakrim.blocks.supply_filter
	rm -rf build/cells build/gds build/compare
	$(PYTHON) -m wakrim.build --out build
	rm -f cells/*.spice cells/*.pins
	cp build/cells/*.spice build/cells/*.pins cells/

# refreshes the committed gradient table from the built centroid array and its row-placed twin
gradient: all
	$(PYTHON) -m wakrim.analysis.gradient build/gds/mirror_b6_w12_l3_f2.gds \
		build/compare/gds/mirror_b6_w12_l3_f2_row.gds --sizing build/sizing/dac6.json --out doc/gradient.txt

# counts of the extracted dac6 and of its unit array, AMD's fill of each nodal matrix, and ngspice's cost of one
# operating point on each at tt; the decks and their logs are left in build/cost
cost: all
	$(SIGNOFF) extract signoff/dac.toml dac6
	$(SIGNOFF) extract signoff/primitives.toml dac6_array
	$(PYTHON) -m wakrim.analysis.cost --cell dac6
	$(PYTHON) -m wakrim.analysis.cost --cell dac6_array

pytest: all
	$(SIGNOFF) extract signoff/primitives.toml $(FILTER)
	$(PYTHON) -m pytest -q

# the configurations run side by side, so that the cores which dac6's faults check leaves idle (each planted
# fault gets an even share, one job on 8 cores, and the carry copy's 200 runs take over an hour on it) serve
# the others; those run at a lower priority, so that dac6's spec, which the faults wait for, is not slowed
signoff: all
	@mkdir -p build/verdicts; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); rm -f build/verdicts/$$name.rc; \
		case $$config in signoff/dac.toml) nice=0 ;; *) nice=10 ;; esac; \
		{ nice -n $$nice $(SIGNOFF) run $$config > build/verdicts/$$name.txt 2>&1; \
		  echo $$? > build/verdicts/$$name.rc; } & \
	done; wait; status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/verdicts/$$name.txt; \
		rc=$$(cat build/verdicts/$$name.rc 2>/dev/null || echo none); \
		last=$$(tail -n 1 build/verdicts/$$name.txt); \
		case "$$last" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$$rc" = 0 ] || status=1 ;; \
			*) echo "make: $$config ended in '$$last' (exit $$rc)"; status=1 ;; \
		esac; \
	done; \
	echo; echo "Open items, signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

# the ramp at tt against the committed .dc transfer of the steps bench, the carry table of B2's runs, the
# hand checks of the settle and ripple benches and the gradient bench's known-shift test on the extracted block
test: pytest signoff
	$(PYTHON) -m wakrim.analysis.linearity build/signoff/dac/spec/ramp/tt/transfer.txt \
		--against tests/cases/steps_tt.txt --within 0.05
	$(PYTHON) -m wakrim.analysis.carry
	$(SIGNOFF) extract signoff/dac.toml dac6
	$(PYTHON) -m pytest -q -s -rxXs tests/extracted

clean:
	rm -rf build
