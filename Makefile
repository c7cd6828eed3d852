PYTHON ?= python3
CONFIG = signoff/slicer.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test pytest signoff stimulus contributions clean

all: test

# PAM4 pattern at the typical corner
sim: stimulus
	signoff sim $(CONFIG) pam4 --corner tt

# known-answer tests, then the whole sign-off of every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: stimulus
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the committed stimulus must be the generator's output
stimulus:
	$(PYTHON) benches/pam4_pattern.py
	git diff --exit-code -- benches/pam4_stimulus.spice

# threshold shift per device of the middle slice, not part of CI
contributions:
	signoff sim benches/sweeps.toml contributions --corner tt

clean:
	rm -rf build
