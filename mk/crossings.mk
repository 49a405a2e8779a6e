# ==============================================================================
# crossings.mk  block benches at the crossed corners
# ==============================================================================
CROSSINGS_OUT  := build/crossings
CROSSINGS_RUNS := $(shell $(PYTHON) benches/crossings_summary.py list 2>/dev/null)

.PHONY: crossings crossings-runs

# ------------------------------------------------------------------------------
# Runs and table
# ------------------------------------------------------------------------------
# Every call starts from an empty folder, so no result of an older design is
# reused. Each run keeps its own signoff folder and make -j2 runs two at once.
# A run that fails is recorded, and the table step exits non-zero on it.
crossings: setup
	rm -rf $(CROSSINGS_OUT)
	$(MAKE) crossings-runs
	$(PYTHON) benches/crossings_summary.py table

crossings-runs: $(CROSSINGS_RUNS:%=$(CROSSINGS_OUT)/logs/%.rc)

$(CROSSINGS_OUT)/logs/%.rc:
	$(PYTHON) benches/crossings_summary.py run $(subst @, ,$*)
