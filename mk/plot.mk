# ==============================================================================
# plot.mk  eye plot of the typical lane
# ==============================================================================
LANE_RUN ?= build/signoff/hakro_rx.sim.lane/spec/lane/tt

.PHONY: eye-plot

# Uses the plotting environment of channel.mk, since nothing that CI runs may
# import matplotlib.
eye-plot: $(CHANNEL_VENV)/bin/python
	$(CHANNEL_VENV)/bin/python benches/eye_plot.py $(LANE_RUN) doc/img/eye_tt.png
