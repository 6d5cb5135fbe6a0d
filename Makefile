PYTHON ?= python3
JOBS ?= 2
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DRIVE_POINTS := tt-2.5 tt-3.3 tt-3.6 ss_cold-2.5 ss_cold-3.6 ss_hot-2.5 ss_hot-3.6 ff_hot-2.5 ff_hot-3.6

.PHONY: all tables test unit signoff pending drives clean

all: tables

tables:
	$(PYTHON) sizing/tables.py --out build/tables --jobs $(JOBS)

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all unit pending signoff

# drive search on the whole circuit; rewrites tests/cases/drives.spice
drives:
	rm -rf build/drives
	for point in $(DRIVE_POINTS); do \
	  signoff sim signoff/adsr.toml efficiency --corner $${point%-*} --at vdd=$${point#*-} \
	    --out build/drives/$$point -j 1 > /dev/null 2>&1 || true; \
	done
	$(PYTHON) scripts/find_drives.py build/drives tests/cases/drives.spice --jobs $(JOBS)

clean:
	rm -rf build
