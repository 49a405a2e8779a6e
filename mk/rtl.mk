# ==============================================================================
# rtl.mk  loop RTL tests and the co-simulation build
# ==============================================================================
IVERILOG ?= iverilog
VVP      ?= vvp

RTL_LOOP    := rtl/rx_bbpd.sv rtl/rx_loop_filter.sv rtl/rx_loop.sv
RTL_BUILD   ?= build/rtl
RTL_BENCHES := tb_bbpd tb_loop_latency tb_loop_filter tb_reset
COSIM_VVP   := build/cosim/lane_loop.vvp

.PHONY: rtl-test logic-bench cosim

# ------------------------------------------------------------------------------
# Testbenches
# ------------------------------------------------------------------------------
$(RTL_BUILD)/%.vvp: tests/rtl/%.sv $(RTL_LOOP)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $(RTL_LOOP) $<

rtl-test: $(RTL_BENCHES:%=$(RTL_BUILD)/%.vvp)
	@for bench in $(RTL_BENCHES); do \
	    echo "running $$bench"; \
	    $(VVP) -n $(RTL_BUILD)/$$bench.vvp || exit 1; \
	done

# Sign-off command bench: every testbench, built afresh in the run's own folder
logic-bench:
	@test -n "$(SIGNOFF_DIR)" || { echo "logic-bench: SIGNOFF_DIR is not set"; exit 1; }
	@$(MAKE) -s -f mk/rtl.mk rtl-test RTL_BUILD=$(SIGNOFF_DIR)/rtl

# ------------------------------------------------------------------------------
# Co-simulation image for d_cosim
# ------------------------------------------------------------------------------
# ngspice lowers the case of sim_args, so this path must stay lowercase.
$(COSIM_VVP): benches/cosim/lane_loop.sv $(RTL_LOOP)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s lane_loop -o $@ $(RTL_LOOP) $<

cosim: $(COSIM_VVP)
