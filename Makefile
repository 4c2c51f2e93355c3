# ---------------------------------------------------------------------------
# Makefile: lane, block benches, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
VENV    := build/venv
BIN     := $(abspath $(VENV))/bin
RUN     := PATH=$(BIN):$$PATH
CONFIG  := signoff/pam4_lane.toml
CORNER  ?= tt
PATTERN ?= PRBS15

.PHONY: all venv test lane blocks logic flow layout-plot logic-cases model-cases channel plots signoff crossed walk doubled clean

all: test

# ---------------------------------------------------------------- python
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------- checks
test: venv
	$(RUN) python -m pytest -q tests

lane: venv
	$(RUN) LANE_PATTERN=$(PATTERN) signoff sim $(CONFIG) lane --corner $(CORNER)

blocks: venv
	$(RUN) signoff sim $(CONFIG) blocks --corner $(CORNER)

logic: venv
	$(RUN) signoff sim $(CONFIG) logic

# stock OpenROAD flow of lane_logic on ASAP7, outside the repository
FLOW := build/signoff/flow
flow: venv
	$(RUN) signoff sim $(CONFIG) flow --out $(FLOW)

signoff: venv
	$(RUN) signoff run $(CONFIG)

# ---------------------------------------------------------------- generated
channel: venv
	$(RUN) python channel/fit_channel.py

logic-cases: venv
	$(RUN) python -m mocpamrx.logic_cases

# model cases of the logic bench: the lane's pre-runs at every corner, about
# 25 CPU minutes a corner, three corners side by side
model-cases: venv
	$(RUN) python -m mocpamrx.cases

# block figures at the crossed corners of benches/blocks/crossed.toml,
# outside sign-off; about 25 CPU minutes a corner
CROSSED := ss_cold ff_hot_low ss_hot_rc_low ff_cold_rc_high
crossed: venv
	mkdir -p build/crossed
	for corner in $(CROSSED); do \
	  $(RUN) python -m mocpamrx.crossed $$corner > build/crossed/$$corner.txt || exit 1; \
	done

# the sequencer's offset walk on the lane's mismatch seed at tt, one
# running transient after a bisection; outside sign-off, about 10 CPU minutes
walk: venv
	$(RUN) python -m mocpamrx.walk tt

# the lane, the model and the short bench with every wire load doubled, at
# the three corners, two runs side by side; outside sign-off, about 9 CPU
# hours. The table sets these runs beside a sign-off run at scale 1.
DOUBLED := build/doubled
doubled: venv
	-$(RUN) WIRE_SCALE=2 signoff sim $(CONFIG) lane short blocks \
	  --corner tt,ss_hot,ff_cold -j 2 --out $(DOUBLED) > $(DOUBLED).log 2>&1
	$(RUN) python -m mocpamrx.doubled $(DOUBLED) build/signoff/pam4_lane

# plots of the last make lane and make blocks runs at tt
SIM     := build/signoff/pam4_lane.sim
plots:
	cp $(SIM).lane/spec/lane/tt/eye.png plots/eye_tt.png
	cp $(SIM).blocks/spec/blocks/tt/bathtub.png plots/bathtub_tt.png

# routed layout of the last make flow run, rendered by the flow bench
layout-plot:
	cp $(FLOW)/spec/flow/tt/layout.png plots/layout.png

clean:
	rm -rf build
