# ==============================================================================
# Makefile  HAKRO receive lane build, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/hakro_rx.toml
JOBS    ?= $(shell nproc)

.PHONY: all setup build test lane signoff pending clean

all: test

# ------------------------------------------------------------------------------
# Set-up and build
# ------------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: cosim model layout

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Lane at typical
# ------------------------------------------------------------------------------
# signoff sim fails on any row it cannot measure, and the model's eye is not
# given here, so lane_check.py judges the rows and names those left open.
lane: setup build
	$(PYTHON) benches/lane_check.py $(SIGNOFF) sim $(CONFIG) lane --corner tt -j 1

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff: setup build
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending

clean:
	rm -rf build

-include mk/*.mk
