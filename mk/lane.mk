# ==============================================================================
# lane.mk  slow-corner lane sweeps
# ==============================================================================
LANE_JOBS ?= 2

.PHONY: lane-phase lane-tail

# ------------------------------------------------------------------------------
# Aggressor phase
# ------------------------------------------------------------------------------
# Both aggressors late by 0, 0.25, 0.5 and 0.75 UI; errors, pad eye height and
# sampler eye width go to build/lane/phase.csv.
lane-phase: setup
	$(PYTHON) benches/lane_sweep.py phase --jobs $(LANE_JOBS)

# ------------------------------------------------------------------------------
# Victim tail
# ------------------------------------------------------------------------------
# The victim's tail is lowered until PRBS7 fails; build/lane/tail.csv holds each
# run and the last lines give the least tail carried without error.
lane-tail: setup
	$(PYTHON) benches/lane_sweep.py tail --jobs $(LANE_JOBS)
