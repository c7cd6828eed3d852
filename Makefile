PYTHON ?= python3
CONFIG = signoff/slicer.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS ?= build/runs

.PHONY: all sim test pytest signoff stimulus contributions sizing offset_corners overdrive capsweep crossings symbol_errors trim_trial layout plots datasheet_table clean

all: test

# PAM4 pattern at the typical corner
sim: stimulus layout
	signoff sim $(CONFIG) pam4 --corner tt

# known-answer tests, then the whole sign-off of every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: stimulus layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the committed stimulus must be the generator's output
stimulus:
	$(PYTHON) benches/pam4_pattern.py
	git diff --exit-code -- benches/pam4_stimulus.spice

# threshold shift per device of the middle slice, one corner, not part of CI
CORNER ?= tt

contributions:
	signoff sim benches/sweeps.toml contributions --corner $(CORNER) --schematic --out $(RUNS)/contributions_$(CORNER)

# sizing candidates on scratch copies, not part of CI
sizing:
	$(PYTHON) benches/sizing.py --scratch $(RUNS)/sizing --cores 4

# 30-sample offset at the other corners, not part of CI
offset_corners:
	status=0; for corner in ss_cold ss_hot ff_hot; do \
	  signoff sim $(CONFIG) offset --corner $$corner --samples 30 -j 4 --out $(RUNS)/offset_$$corner || status=1; \
	done; exit $$status

# decision time against overdrive behind the search resolution, not part of CI
overdrive:
	signoff sim benches/overdrive.toml overdrive --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/overdrive

# offset against added output capacitance, not part of CI
CAPSWEEP_CORNERS ?= tt,ss_cold,ss_hot,ff_hot

capsweep:
	signoff sim benches/sweeps.toml capsweep --corner $(CAPSWEEP_CORNERS) -j 3 --out $(RUNS)/capsweep

# shortest bench of each block at the crossings of the specification's ranges, not part of CI
CROSSINGS = ff_hot_low_supply,ff_cold_high_passives,ss_cold_low_passives
CROSSING_BENCHES = pam4 delay threshold headroom capmodel

crossings: stimulus
	status=0; for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 2 --out build/crossings/$$bench || status=1; \
	done; exit $$status

# datasheet plots from the runs under $(RUNS), not part of CI
# Each folder is the --out of one signoff sim at tt: overdrive (benches/overdrive.toml),
# offset_tt (offset with --samples 30) and ripple. LOAD_SWEEP is the log of make capsweep
# at tt.
LOAD_SWEEP ?= $(RUNS)/capsweep/spec/capsweep/tt/command.log

plots:
	status=0; \
	$(PYTHON) doc/plots.py overdrive $(RUNS)/overdrive --output doc/overdrive.png || status=1; \
	$(PYTHON) doc/plots.py offset $(RUNS)/offset_tt --output doc/offset_histogram.png || status=1; \
	$(PYTHON) doc/plots.py ripple $(RUNS)/ripple --output doc/ripple.png || status=1; \
	$(PYTHON) doc/plots.py load $(LOAD_SWEEP) --output doc/load_sweep.png || status=1; \
	exit $$status

# datasheet specification table from build/signoff after a whole sign-off, RUN names that run
datasheet_table:
	test -n "$(RUN)" || { echo "set RUN to the run that made build/signoff"; exit 1; }
	$(PYTHON) doc/datasheet_table.py --run "$(RUN)"

# million-symbol error records of the model from block runs at every corner, not part of CI
symbol_errors: layout
	$(PYTHON) benches/symbol_errors.py run --runs $(RUNS)/symbol_errors --cores 2

# capacitive trim cells on node A, on scratch copies of the schematic, not part of CI
TRIAL_RUNS ?= /tmp/runs/trial

trim_trial:
	$(PYTHON) benches/trim_trial.py --scratch $(TRIAL_RUNS)

# drawn comparator bank
layout:
	mkdir -p build/gds
	$(PYTHON) layout/draw_bank.py --output build/gds/comparator_bank.gds

clean:
	rm -rf build
