# ==============================================================================
# flow.mk  logic through the stock OpenROAD flow on sky130hd
# ==============================================================================
FLOW_BUILD   ?= build/flow
FLOW_CONFIG  := flow/config.mk
FLOW_TAIL    := sky130hd/rx_logic/base
FLOW_RESULTS  = $(FLOW_BUILD)/results/$(FLOW_TAIL)
FLOW_LOG      = $(FLOW_BUILD)/flow.log
PYTHON_EXE   ?= python3

# abc hangs with a long TMPDIR, so the flow gets /tmp
FLOW_MAKE = TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
            DESIGN_CONFIG=$(abspath $(FLOW_CONFIG)) WORK_HOME=$(abspath $(FLOW_BUILD))

.PHONY: flow flow-bench flow-image

# ------------------------------------------------------------------------------
# Routed logic
# ------------------------------------------------------------------------------
flow:
	@test -f "$(FLOW_HOME)/Makefile" || { echo "flow: no OpenROAD flow in FLOW_HOME ($(FLOW_HOME))"; exit 1; }
	@mkdir -p $(FLOW_BUILD)
	$(FLOW_MAKE) > $(FLOW_LOG) 2>&1 || { tail -n 40 $(FLOW_LOG); echo "flow: the flow failed (whole log in $(FLOW_LOG))"; exit 1; }

# Sign-off command bench: the flow from an empty work folder, then the
# figures from its own reports. The flow's log stays in its file, and only
# its tail is shown if it fails.
flow-bench:
	@rm -rf $(foreach part,logs objects reports results,$(FLOW_BUILD)/$(part)/$(FLOW_TAIL))
	@$(MAKE) -s -f mk/flow.mk flow
	@$(PYTHON_EXE) flow/figures.py $(FLOW_BUILD)

# ------------------------------------------------------------------------------
# Picture for the block document
# ------------------------------------------------------------------------------
flow-image:
	@test -s $(FLOW_RESULTS)/6_final.gds || $(MAKE) -s -f mk/flow.mk flow
	$(PYTHON_EXE) flow/render.py $(FLOW_RESULTS)/6_final.gds doc/img/logic_routed.png 900
