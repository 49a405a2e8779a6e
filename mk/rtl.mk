# ==============================================================================
# rtl.mk  logic RTL tests, lint, synthesis and the co-simulation build
# ==============================================================================
IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator
YOSYS     ?= yosys

RTL_LOOP    := rtl/rx_sync.sv rtl/rx_bbpd.sv rtl/rx_loop_filter.sv rtl/rx_loop.sv
RTL_ALL     := $(sort $(wildcard rtl/*.sv))
RTL_BUILD   ?= build/rtl
COSIM_VVP   := build/cosim/lane_loop.vvp
LIBERTY     ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Benches on the RTL as it is, and the crossing bench on the synchroniser
# model with a random extra capture cycle in place of rtl/rx_sync.sv
RTL_BENCHES := tb_bbpd tb_loop_latency tb_loop_filter tb_reset tb_freq_detect tb_prbs tb_regs \
               tb_search tb_track tb_crossings
RTL_RANDOM  := $(filter-out rtl/rx_sync.sv,$(RTL_ALL)) tests/rtl/rx_sync_random.sv

.PHONY: rtl-test rtl-lint rtl-synth logic-bench cosim

# ------------------------------------------------------------------------------
# Testbenches
# ------------------------------------------------------------------------------
$(RTL_BUILD)/tb_crossings.vvp: tests/rtl/tb_crossings.sv $(RTL_RANDOM)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_crossings -o $@ $(RTL_RANDOM) $<

$(RTL_BUILD)/%.vvp: tests/rtl/%.sv $(RTL_ALL)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $(RTL_ALL) $<

rtl-test: $(RTL_BENCHES:%=$(RTL_BUILD)/%.vvp)
	@for bench in $(RTL_BENCHES); do \
	    echo "running $$bench"; \
	    $(VVP) -n $(RTL_BUILD)/$$bench.vvp || exit 1; \
	done

# Sign-off command bench: every testbench, built afresh in the run's own folder.
# A testbench that ends in its own "<name> failed" is counted in
# rtl_failed_benches and the model bench still runs, so that a slip in the
# logic shows as a failed row; any other ending (a build error, a crash, a
# missing verdict) stops the bench with an error. The verdict's FATAL line is
# kept in the bench's own log and left out of the printed one, since the
# sign-off command takes a printed FATAL for a run that could not finish.
logic-bench:
	@test -n "$(SIGNOFF_DIR)" || { echo "logic-bench: SIGNOFF_DIR is not set"; exit 1; }
	@$(MAKE) -s -f mk/rtl.mk $(RTL_BENCHES:%=$(SIGNOFF_DIR)/rtl/%.vvp) RTL_BUILD=$(SIGNOFF_DIR)/rtl
	@failed=0; \
	for bench in $(RTL_BENCHES); do \
	    echo "running $$bench"; \
	    log=$(SIGNOFF_DIR)/rtl/$$bench.log; \
	    if $(VVP) -n $(SIGNOFF_DIR)/rtl/$$bench.vvp > $$log 2>&1; then \
	        cat $$log; \
	    elif grep -q "$$bench failed" $$log; then \
	        grep -v "^FATAL: " $$log; echo "$$bench ended in its own failure verdict (whole log in $$log)"; \
	        failed=$$((failed + 1)); \
	    else \
	        cat $$log; echo "logic-bench: $$bench ended without a verdict"; exit 1; \
	    fi; \
	done; \
	echo "rtl_failed_benches = $$failed"
	@$(MAKE) -s -f mk/model.mk model-logic-bench MODEL_BUILD=$(SIGNOFF_DIR)/model

# ------------------------------------------------------------------------------
# Lint and synthesis
# ------------------------------------------------------------------------------
rtl-lint:
	$(VERILATOR) --lint-only -Wall --top-module rx_logic $(RTL_ALL)

rtl-synth:
	@test -f "$(LIBERTY)" || { echo "rtl-synth: no Liberty at $(LIBERTY)"; exit 1; }
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -p "read_liberty -lib $(LIBERTY); read_slang --top rx_logic $(RTL_ALL); \
	    synth -top rx_logic -flatten; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
	    opt_clean; check -assert; stat -liberty $(LIBERTY)"

# ------------------------------------------------------------------------------
# Co-simulation image for d_cosim
# ------------------------------------------------------------------------------
# ngspice lowers the case of sim_args, so this path must stay lowercase.
$(COSIM_VVP): benches/cosim/lane_loop.sv $(RTL_LOOP)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s lane_loop -o $@ $(RTL_LOOP) $<

cosim: $(COSIM_VVP)
