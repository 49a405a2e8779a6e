# ==============================================================================
# datasheet.mk  datasheet from the sign-off runs
# ==============================================================================
RX_RUN          ?= build/signoff/hakro_rx
RING_RUN        ?= build/signoff/hakro_ring
REVISION        ?= $(shell git -C $(RX_RUN) rev-parse --short HEAD 2>/dev/null)
DATASHEET_FLAGS ?=

.PHONY: datasheet

# The revision defaults to the checkout that holds the receiver's run folder,
# which is the run's own revision for a clean CI clone only.
datasheet:
	@test -n "$(REVISION)" || { echo "datasheet: no revision for $(RX_RUN), give REVISION=" >&2; exit 1; }
	$(PYTHON) doc/datasheet.py $(RX_RUN) $(RING_RUN) --revision $(REVISION) $(DATASHEET_FLAGS)
