# akispwm build and test
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/akispwm.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all converter converter-vpos converter-load50 converter-load5 layout picture opcheck crossings test pytest signoff cases review sweep sweep-corners record-sweep clean

all:
	$(MAKE) --no-print-directory -j3 --output-sync=target converter

# run the converter at the typical corner, three runs side by side, and print their main figures
converter: converter-vpos converter-load50 converter-load5

converter-vpos converter-load50 converter-load5: converter-%: layout
	@echo "== $* at tt"
	@$(SIGNOFF) sim $(CONFIG) $* --corner tt --samples 0 $(if $(filter vpos,$*),--at dim=5)

# draw the sense core; the GDS stays in build/
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/isense_core.gds

build/layout/isense_core.gds: layout/isense_core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/isense_core.tcl

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/isense_core.gds doc/layout.png

# operating point of every leaf cell at every corner, model checks on, not part of CI
opcheck:
	scripts/opcheck.sh

# block benches at the crossings of the ranges, not part of CI
crossings: layout
	scripts/crossings.sh

# the test command: measurement tests, then the whole sign-off of every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

# converter-level review benches at one corner (make review CORNER=ss_cold), not part of CI
# Each bench writes to its own folder under build/review_CORNER, because signoff sim empties
# its folder first. The code steps at 50 mA are the longest runs, so they go first. The step
# from code 7 to 0 at 5 mA goes last: the load alone takes about 1.4 ms to discharge the output.
REVIEW := benches/review.toml
CORNER ?= tt
REVIEW_JOBS ?= 3
REVIEW_SIM = $(SIGNOFF) sim $(REVIEW) --corner $(CORNER) --samples 0 -j $(REVIEW_JOBS) --out build/review_$(CORNER)
review: layout
	$(REVIEW_SIM)/review_code_up50 review_code_step --at code_from=0 --at code_to=7 --at load_ma=50 --at vbat=3.3
	$(REVIEW_SIM)/review_code_down50 review_code_step --at code_from=7 --at code_to=0 --at load_ma=50
	$(REVIEW_SIM)/review_code_up5 review_code_step --at code_from=0 --at code_to=7 --at load_ma=5
	$(REVIEW_SIM)/review_dim review_dim
	$(REVIEW_SIM)/review_step review_step --at load_ma=5,20,35
	$(REVIEW_SIM)/review_ccm review_ccm --at vbat=3.3 --at dim=6,7
	$(REVIEW_SIM)/review_skip review_skip --at load_ma=0,0.5
	$(REVIEW_SIM)/review_powerup review_powerup --at forced=0,1
	$(REVIEW_SIM)/review_enable review_enable
	$(REVIEW_SIM)/review_code0 review_code0 --at vbat=4.2
	$(REVIEW_SIM)/review_code_down5 review_code_step --at code_from=7 --at code_to=0 --at load_ma=5

# efficiency over load and every DIM_P code at the typical corner, not part of CI
# sweep-corners adds 5, 20 and 50 mA at code 5 at ss_cold and ff_hot, and 5 mA with
# FORCE_PWM at every corner for the gain of SPWM. Each corner writes its own folder.
SWEEP_JOBS ?= 3
SWEEP_SIM = $(SIGNOFF) sim $(REVIEW) sweep --samples 0 -j $(SWEEP_JOBS)
sweep: layout
	$(SWEEP_SIM) --corner tt --at dim=0,1,2,3,4,5,6,7 --at load_ma=5,10,20,35,50 --at force=0 --out build/sweep_tt

# A run that does not settle makes signoff sim exit 1; the other corners still run,
# and the target fails at the end.
sweep-corners: layout
	status=0; \
	for corner in ss_cold ff_hot; do $(SWEEP_SIM) --corner $$corner --at dim=5 --at load_ma=5,20,50 --at force=0 --out build/sweep_$$corner || status=1; done; \
	for corner in tt ss_cold ff_hot; do $(SWEEP_SIM) --corner $$corner --at dim=5 --at load_ma=5 --at force=1 --out build/sweep_forced_$$corner || status=1; done; \
	exit $$status

# doc/data/sweep.csv from the sweep folders, then the datasheet's plots
record-sweep:
	$(PYTHON) scripts/record_sweep.py doc/data/sweep.csv build/sweep_*
	$(PYTHON) scripts/plots.py

# regenerate the synthetic measurement cases
cases:
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON) tests/cases/make_review_cases.py

clean:
	rm -rf build

# model bench at one corner (make model CORNER=ss_cold): block fits, loop margin, load step, agreement
.PHONY: model
model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model_$(CORNER)

# SystemVerilog logic: self-checking bench around the model, reset test, OpenROAD flow
.PHONY: logic-bench logic-reset flow
logic-bench:
	tclsh tb/run.tcl bench

logic-reset:
	tclsh tb/run.tcl reset

flow:
	tclsh flow/run.tcl
