PYTHON ?= python3
JOBS ?= 2
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DRIVE_POINTS := tt-2.5 tt-3.3 tt-3.6 ss_cold-2.5 ss_cold-3.6 ss_hot-2.5 ss_hot-3.6 ff_hot-2.5 ff_hot-3.6

.PHONY: all tables layout model test unit signoff pending drives plots clean

all: tables layout model

tables:
	$(PYTHON) sizing/tables.py --out build/tables --jobs $(JOBS)

layout:
	$(PYTHON) layout/kanuka_active_diode.py build/gds/kanuka_active_diode.gds

model: build/model/rectifier.osdi

build/model/rectifier.osdi: model/rectifier.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# every configuration at once: the whole circuit's takes every core, because signoff starts its rows in the order
# of the locked limits file and its four startup runs come late; the others run one after another beside it on a
# quarter of the cores, at least one, and print their logs after it
WHOLE_CIRCUIT := signoff/adsr.toml
OTHER_CONFIGS := $(filter-out $(WHOLE_CIRCUIT),$(CONFIGS))
OTHER_JOBS = $(shell echo $$(( $(JOBS) / 4 > 1 ? $(JOBS) / 4 : 1 )))

signoff:
	@mkdir -p build
	@status=0; \
	( others=0; for config in $(OTHER_CONFIGS); do signoff run $$config -j $(OTHER_JOBS) || others=1; done; exit $$others ) \
	  > build/signoff_others.log 2>&1 & other=$$!; \
	signoff run $(WHOLE_CIRCUIT) -j $(JOBS) || status=1; \
	wait $$other || status=1; \
	cat build/signoff_others.log; \
	exit $$status

test: all unit pending signoff

# drive search on the whole circuit with the extracted core, as the benches run it; rewrites tests/cases/drives.spice
# and drop_slopes.spice
drives:
	rm -rf build/drives
	printf '%s\n' $(DRIVE_POINTS) | xargs -P $(JOBS) -I{} sh -c 'point={}; \
	  signoff sim signoff/adsr.toml efficiency --corner $${point%-*} --at vdd=$${point#*-} \
	    --out build/drives/$$point -j 1 > /dev/null 2>&1 || true'
	$(PYTHON) scripts/find_drives.py build/drives tests/cases/drives.spice --jobs $(JOBS)

clean:
	rm -rf build

# waveform plots in doc/ from one run each of startup (tt), efficiency (ss_cold, 2.5 V) and overvoltage (tt), with the
# extracted core; startup takes about 19 minutes and runs beside the other two
PLOT_RUNS := build/plots

plots: layout
	rm -rf $(PLOT_RUNS)
	mkdir -p $(PLOT_RUNS)
	printf '%s\n' "startup --corner tt" "efficiency --corner ss_cold --at vdd=2.5" "overvoltage --corner tt" | \
	  xargs -P $(JOBS) -I{} sh -c 'set -- {}; signoff sim signoff/adsr.toml {} --out $(PLOT_RUNS)/$$1 -j 1 > $(PLOT_RUNS)/$$1.log 2>&1'
	$(PYTHON) scripts/plots.py $(PLOT_RUNS) doc

# each block's shortest bench and the efficiency bench at the crossings outside CI, with the extracted core;
# rewrites tests/cases/crossing_drives.spice and crossing_slopes.spice, and writes the table to build/crossings
CROSSINGS := sf_27,fs_27,ss_low_cold,ff_high_hot
CROSSING_POINTS := sf_27-2.5 sf_27-3.6 fs_27-2.5 fs_27-3.6 ss_low_cold-2.5 ss_low_cold-3.6 ff_high_hot-2.5 ff_high_hot-3.6
CROSSING_RUNS := build/crossings

.PHONY: crossings
crossings: layout
	rm -rf $(CROSSING_RUNS)
	mkdir -p $(CROSSING_RUNS)
	@status=0; \
	signoff sim crossings/crossings.toml bias shorting quiescent startup --corner $(CROSSINGS) \
	  --out $(CROSSING_RUNS)/blocks -j $(JOBS) > $(CROSSING_RUNS)/blocks.log 2>&1 || status=1; \
	printf '%s\n' $(CROSSING_POINTS) | xargs -P $(JOBS) -I{} sh -c 'point={}; \
	  CROSSING_DRIVES=$(CROSSING_RUNS)/no_drives.spice signoff sim crossings/crossings.toml efficiency \
	    --corner $${point%-*} --at vdd=$${point#*-} --out $(CROSSING_RUNS)/search/$$point -j 1 > /dev/null 2>&1 || true'; \
	$(PYTHON) scripts/crossings.py drives $(CROSSING_RUNS)/search tests/cases/crossing_drives.spice --jobs $(JOBS) \
	  > $(CROSSING_RUNS)/search.log 2>&1 || status=1; \
	signoff sim crossings/crossings.toml efficiency --corner $(CROSSINGS) --at vdd=2.5,3.6 \
	  --out $(CROSSING_RUNS)/efficiency -j $(JOBS) > $(CROSSING_RUNS)/efficiency.log 2>&1 || status=1; \
	$(PYTHON) scripts/crossings.py slopes $(CROSSING_RUNS)/efficiency.log tests/cases/crossing_slopes.spice \
	  > $(CROSSING_RUNS)/slopes.log 2>&1 || status=1; \
	signoff sim crossings/crossings.toml delay --corner $(CROSSINGS) --at vdd=2.5,3.6 \
	  --out $(CROSSING_RUNS)/delay -j $(JOBS) > $(CROSSING_RUNS)/delay.log 2>&1 || status=1; \
	$(PYTHON) scripts/crossings.py table $(CROSSING_RUNS)/blocks.log $(CROSSING_RUNS)/efficiency.log \
	  $(CROSSING_RUNS)/delay.log > $(CROSSING_RUNS)/table.rst || status=1; \
	cat $(CROSSING_RUNS)/table.rst; \
	exit $$status

# efficiency of the model against load and drive at tt, ss_cold and ff_hot, from each corner's model bench; writes
# doc/sweep_load.csv, doc/sweep_coupling.csv and their plots
SWEEP_CORNERS := tt ss_cold ff_hot
SWEEP_RUNS := build/sweeps

.PHONY: sweeps
sweeps: layout model
	rm -rf $(SWEEP_RUNS)
	mkdir -p $(SWEEP_RUNS)
	printf '%s\n' $(SWEEP_CORNERS) | xargs -P $(JOBS) -I{} sh -c 'OMP_NUM_THREADS=1 signoff sim signoff/adsr.toml model \
	  --corner {} --out $(SWEEP_RUNS)/{} -j 1 > $(SWEEP_RUNS)/{}.log 2>&1 || true'
	OMP_NUM_THREADS=1 $(PYTHON) scripts/sweeps.py $(SWEEP_RUNS) doc --jobs $(JOBS)
