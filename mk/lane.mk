# ==============================================================================
# lane.mk  lane sweeps outside CI
# ==============================================================================
LANE_JOBS ?= 2

.PHONY: lane-phase lane-tail lane-delay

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

# ------------------------------------------------------------------------------
# Far-end delay and rate
# ------------------------------------------------------------------------------
# The typical lane with the far end's data late by 0, 0.25, 0.5 and 0.75 UI,
# each at +300 and -300 ppm, all eight from one training on the model at tt.
# The table goes to build/lane/delay.csv. LANE_CODES names an earlier model run
# folder at tt to skip the training.
LANE_DELAY_JOBS ?= 3

lane-delay: setup build
	$(PYTHON) benches/lane_sweep.py delay --jobs $(LANE_DELAY_JOBS) $(if $(LANE_CODES),--codes $(LANE_CODES))
