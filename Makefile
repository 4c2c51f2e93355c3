# ---------------------------------------------------------------------------
# Makefile: lane, block benches, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
VENV    := build/venv
BIN     := $(abspath $(VENV))/bin
RUN     := PATH=$(BIN):$$PATH
CONFIG  := signoff/pam4_lane.toml
CORNER  ?= tt

.PHONY: all venv test lane blocks logic logic-cases model-cases channel plots signoff clean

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
	$(RUN) signoff sim $(CONFIG) lane --corner $(CORNER)

blocks: venv
	$(RUN) signoff sim $(CONFIG) blocks --corner $(CORNER)

logic: venv
	$(RUN) signoff sim $(CONFIG) logic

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

# eye plot of the last lane run at tt made with python -m mocpamrx.lane
plots:
	cp build/lane/tt/eye.png plots/eye_tt.png

clean:
	rm -rf build
