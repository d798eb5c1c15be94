# akispwm build and test
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/akispwm.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all converter test pytest signoff cases review sweep clean

all: converter

# run the converter at the typical corner and print its main figures
converter:
	$(SIGNOFF) sim $(CONFIG) vpos --corner tt --at dim=5 --samples 0
	$(SIGNOFF) sim $(CONFIG) load50 --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) load5 --corner tt --samples 0

# the test command: measurement tests, then the whole sign-off of every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

# converter-level review benches at the typical corner, not part of CI
REVIEW := benches/review.toml
review:
	$(SIGNOFF) sim $(REVIEW) review_step --corner tt --samples 0 --at load_ma=5,20,35
	$(SIGNOFF) sim $(REVIEW) review_ccm --corner tt --samples 0 --at vbat=3.3 --at dim=6,7
	$(SIGNOFF) sim $(REVIEW) review_skip --corner tt --samples 0 --at load_ma=0,0.5
	$(SIGNOFF) sim $(REVIEW) review_powerup --corner tt --samples 0 --at forced=0,1
	$(SIGNOFF) sim $(REVIEW) review_enable --corner tt --samples 0
	$(SIGNOFF) sim $(REVIEW) review_code0 --corner tt --samples 0 --at vbat=4.2

# efficiency over load and every DIM_P code at the typical corner, not part of CI
sweep:
	$(SIGNOFF) sim $(REVIEW) sweep --corner tt --samples 0 --at dim=0,1,2,3,4,5,6,7 --at load_ma=5,10,20,35,50

# regenerate the synthetic measurement cases
cases:
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON) tests/cases/make_review_cases.py

clean:
	rm -rf build
