# ==============================================================================
# Makefile : benches, tests and sign-off of the KABLOC PLL
# ==============================================================================

CONFIG := signoff/kabloc.toml
CORNER ?= tt_0v70_25c
PYTHON ?= python3

.PHONY: test pytest signoff loop model osc ilfd pump divider logic reset mismatch mismatch-loop behavioural lock plots

# ------------------------------------------------------------------------------
# Continuous integration
# ------------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# One bench at one corner, while designing
# ------------------------------------------------------------------------------

loop model osc ilfd pump divider logic reset mismatch:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The mismatch bench with each seed's whole transistor loop as well, outside CI
mismatch-loop:
	KABLOC_MISMATCH_LOOP=1 signoff sim $(CONFIG) mismatch --corner $(CORNER)

behavioural:
	$(PYTHON) benches/behavioural/loop_standins.py --corner $(CORNER)

lock:
	signoff lock

# ------------------------------------------------------------------------------
# Datasheet plots from the last sign-off run
# ------------------------------------------------------------------------------

plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plots.py --runs build/signoff/kabloc/spec --out doc/img

# ------------------------------------------------------------------------------
# Logic bench inputs from the model bench's fit of a sign-off run
# ------------------------------------------------------------------------------

RUNS ?= build/signoff/kabloc/spec

.PHONY: logic-cases
logic-cases:
	PYTHONPATH=tools $(PYTHON) -m kabloc.svmodel --runs $(RUNS) --out tests/cases

# ------------------------------------------------------------------------------
# Full trim staircase of every code, recorded in doc/staircase
# ------------------------------------------------------------------------------

.PHONY: staircase

staircase:
	KABLOC_STAIRCASE=full signoff sim $(CONFIG) ilfd --corner $(CORNER)
	mkdir -p doc/staircase
	cp build/signoff/kabloc.sim.ilfd/spec/ilfd/$(CORNER)/staircase.csv doc/staircase/$(CORNER).csv

# ------------------------------------------------------------------------------
# Block benches at the corner crossings, recorded in doc/crossings
# ------------------------------------------------------------------------------

.PHONY: crossings

crossings:
	$(PYTHON) tools/crossings.py

# ------------------------------------------------------------------------------
# Logic through the ORFS flow, its picture and its clock rates
# ------------------------------------------------------------------------------

.PHONY: flow flow-image flow-rates

FLOW_RUN ?= build/signoff/kabloc.sim.flow/spec/flow/$(CORNER)

flow:
	signoff sim $(CONFIG) flow --corner $(CORNER)

flow-image:
	cp $(FLOW_RUN)/routed_logic.png doc/img/routed_logic.png

flow-rates:
	@test -n "$(RUN)" || { echo "usage: make flow-rates RUN=build/signoff/NAME"; exit 1; }
	$(PYTHON) flow/clock_rates.py --run $(RUN) --out flow/clock_rates.tcl
