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

.PHONY: all venv test lane blocks logic pulse flow flow-fault layout-plot logic-cases model-cases channel plots signoff crossed walk doubled training-plot clean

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

pulse: venv
	$(RUN) signoff sim $(CONFIG) pulse --corner $(CORNER)

# stock OpenROAD flow of lane_logic on ASAP7, outside the repository, judged
# by its own configuration because it takes about 6,500 CPU seconds; the
# second target plants the layout fault in a copy and runs the flow again
FLOW_CONFIG := benches/flow/flow.toml
FLOW        := build/signoff/flow
flow: venv
	$(RUN) signoff sim $(FLOW_CONFIG) flow --out $(FLOW)

flow-fault: venv
	$(RUN) signoff run $(FLOW_CONFIG) --only faults --out $(FLOW)-fault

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

# datasheet plots from a whole sign-off run (make signoff, or CI's build
# folder given as RUNS), and the training trace of one model case
RUNS    ?= build/signoff/pam4_lane
plots:
	cp $(RUNS)/spec/lane/ss_hot/eye_phase0.png plots/eye_ss_hot_clk0.png
	cp $(RUNS)/spec/lane/ss_hot/eye_phase1.png plots/eye_ss_hot_clk180.png
	cp $(RUNS)/spec/lane/ss_hot/training.png plots/training_ss_hot.png
	cp $(RUNS)/spec/blocks/tt/bathtub.png plots/bathtub_tt.png

training-plot: venv
	$(RUN) python -m mocpamrx.plots training tests/cases/model/ss_hot_long.json plots/training_ss_hot.png

# routed layout of the last make flow run, rendered by the flow bench
layout-plot:
	cp $(FLOW)/spec/flow/tt/layout.png plots/layout.png

clean:
	rm -rf build
