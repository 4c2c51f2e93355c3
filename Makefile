# ---------------------------------------------------------------------------
# Makefile: lane, block benches, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
VENV    := build/venv
BIN     := $(abspath $(VENV))/bin
RUN     := PATH=$(BIN):$$PATH
CONFIG  := signoff/pam4_lane.toml
CORNER  ?= tt

.PHONY: all venv test lane blocks channel plots signoff clean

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

signoff: venv
	$(RUN) signoff run $(CONFIG)

# ---------------------------------------------------------------- generated
channel: venv
	$(RUN) python channel/fit_channel.py

# eye plot of the last lane run at tt made with python -m mocpamrx.lane
plots:
	cp build/lane/tt/eye.png plots/eye_tt.png

clean:
	rm -rf build
