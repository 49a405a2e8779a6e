# ==============================================================================
# package.mk  package trace length sweep
# ==============================================================================
PACKAGE_OUT ?= build/package

.PHONY: package-sweep

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------
# The model at tt from the present trace up in 10 mm steps to the first closed
# eye (200 mm at most), then the transistor lane at the present trace and at
# the longest open one, side by side. The table goes to doc/package_sweep.rst.
# PACKAGE_MODEL_RUN names an earlier run folder of bench model at tt to start
# from, in place of a new one.
package-sweep: setup build
	$(PYTHON) benches/package_sweep.py --out $(PACKAGE_OUT) \
	    $(if $(PACKAGE_MODEL_RUN),--model-run $(PACKAGE_MODEL_RUN))
