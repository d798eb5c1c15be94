# akispwm build and test
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/akispwm.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all converter test pytest signoff cases clean

all: converter

# run the converter at the typical corner and print its main figures
converter:
	$(SIGNOFF) sim $(CONFIG) vpos --corner tt --at dim=5
	$(SIGNOFF) sim $(CONFIG) load50 --corner tt
	$(SIGNOFF) sim $(CONFIG) load5 --corner tt

# the test command: measurement tests, then the whole sign-off of every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

# regenerate the synthetic measurement cases
cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
