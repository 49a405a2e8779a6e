# ==============================================================================
# lane.mk  lane sweeps outside CI
# ==============================================================================
LANE_JOBS ?= 2

.PHONY: lane-phase lane-tail lane-delay lane-fine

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
# each at +300 and -300 ppm. Each lane trains on the model at tt on its own.
# The table goes to build/lane/delay.csv.
LANE_DELAY_JOBS ?= 3

lane-delay: setup build
	$(PYTHON) benches/lane_sweep.py delay --jobs $(LANE_DELAY_JOBS)

# ------------------------------------------------------------------------------
# Starting fine code
# ------------------------------------------------------------------------------
# The typical lane started one fine code below and one above its trained code.
# Errors, bits, the window's cycle and time points go to build/lane/fine.csv.
lane-fine: setup build
	$(PYTHON) benches/lane_sweep.py fine --jobs $(LANE_JOBS)
