PYTHON ?= python3
CONFIG = signoff/slicer.toml

.PHONY: all sim test pytest signoff stimulus contributions layout clean

all: test

# PAM4 pattern at the typical corner
sim: stimulus
	signoff sim $(CONFIG) pam4 --corner tt

# known-answer tests, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: stimulus
	signoff run $(CONFIG)

# the committed stimulus must be the generator's output
stimulus:
	$(PYTHON) benches/pam4_pattern.py
	git diff --exit-code -- benches/pam4_stimulus.spice

# threshold shift per device of the middle slice, not part of CI
contributions:
	signoff sim benches/sweeps.toml contributions --corner tt

# decision time against overdrive behind the search resolution, not part of CI
.PHONY: overdrive
overdrive:
	signoff sim benches/overdrive.toml overdrive --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/overdrive

# drawn comparator bank
layout:
	mkdir -p build/gds
	$(PYTHON) layout/draw_bank.py --output build/gds/comparator_bank.gds

clean:
	rm -rf build
