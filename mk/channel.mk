# ==============================================================================
# channel.mk  channel loss and crosstalk plot
# ==============================================================================
CHANNEL_VENV       := build/channel-venv
CHANNEL_MATPLOTLIB := matplotlib==3.11.2

.PHONY: channel-plot

# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
# matplotlib goes into its own environment, because nothing that CI runs may
# import it.
channel-plot: $(CHANNEL_VENV)/bin/python
	$(CHANNEL_VENV)/bin/python benches/channel_bench.py --plot doc/img/channel_loss.png

$(CHANNEL_VENV)/bin/python:
	$(PYTHON) -m venv --system-site-packages $(CHANNEL_VENV)
	$(CHANNEL_VENV)/bin/python -m pip install --quiet --disable-pip-version-check $(CHANNEL_MATPLOTLIB)
