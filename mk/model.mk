# ==============================================================================
# model.mk  lane model harness, logic bench and model plots
# ==============================================================================
VERILATOR    ?= verilator
CC           ?= cc
PYTHON       ?= python3
MODEL_BUILD  ?= build/model
MODEL_PARAMS ?= tests/cases/model_typical
MODEL_SEED   ?= 1

MODEL_SV  := model/model_pkg.sv model/model_far_end.sv model/model_channel.sv model/model_front.sv \
             model/model_sampler.sv model/model_deser.sv model/model_receiver.sv model/model_ring.sv \
             model/model_divider.sv model/model_refclk.sv model/model_lane_loop.sv model/model_top.sv
MODEL_C   := model/params.c model/estimate.c model/train.c
MODEL_CXX := model/lane.cpp model/harness.cpp model/error_rate.cpp model/bench.cpp
MODEL_H   := $(wildcard model/*.h)
MODEL_RTL := $(wildcard rtl/*.sv)

# The logic bench replaces every synchroniser with a model that adds a
# seeded random cycle, so it is built from the RTL without rx_sync.sv.
BENCH_RTL := $(filter-out rtl/rx_sync.sv,$(MODEL_RTL)) model/rx_sync_random.sv

MODEL_CFLAGS := -O2 -std=c11 -Wall -Wextra
VERILATOR_FLAGS := --cc --exe --build --timing --top-module model_top -O3 --build-jobs 2 \
                   -Wno-fatal -Wno-lint -Wno-style -CFLAGS "-O2 -std=c++17 -I$(abspath model)" \
                   -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1"

.PHONY: model model-logic-bench model-params model-plots

# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------
# $(1) build folder, $(2) RTL files
# Verilator's own make does not see the C objects change, so the old program
# is removed first and always linked again.
define model_build
	@mkdir -p $(1)
	@rm -f $(1)/hakro_model
	$(foreach source,$(MODEL_C),$(CC) $(MODEL_CFLAGS) -c $(source) -o $(1)/$(notdir $(source:.c=.o)) &&) true
	$(VERILATOR) $(VERILATOR_FLAGS) -Mdir $(abspath $(1))/obj $(MODEL_SV) $(2) \
	    $(abspath $(MODEL_CXX)) $(abspath $(patsubst model/%.c,$(1)/%.o,$(MODEL_C))) \
	    -o $(abspath $(1))/hakro_model > $(1)/build.log 2>&1 || { tail -40 $(1)/build.log; exit 1; }
endef

$(MODEL_BUILD)/hakro_model: $(MODEL_SV) $(MODEL_RTL) $(MODEL_C) $(MODEL_CXX) $(MODEL_H)
	$(call model_build,$(MODEL_BUILD),$(MODEL_RTL))

model: $(MODEL_BUILD)/hakro_model

# ------------------------------------------------------------------------------
# Logic bench
# ------------------------------------------------------------------------------
$(MODEL_BUILD)/bench/hakro_model: $(MODEL_SV) $(BENCH_RTL) $(MODEL_C) $(MODEL_CXX) $(MODEL_H)
	$(call model_build,$(MODEL_BUILD)/bench,$(BENCH_RTL))

model-logic-bench: $(MODEL_BUILD)/bench/hakro_model
	$(MODEL_BUILD)/bench/hakro_model $(MODEL_PARAMS) bench --seed $(MODEL_SEED)

# ------------------------------------------------------------------------------
# Design-value parameters and plots
# ------------------------------------------------------------------------------
model-params:
	$(PYTHON) model/design_params.py tests/cases/model_typical

# Uses the plotting environment of channel.mk, since nothing that CI runs may
# import matplotlib.
model-plots: $(MODEL_BUILD)/hakro_model $(CHANNEL_VENV)/bin/python
	$(MODEL_BUILD)/hakro_model $(MODEL_PARAMS) train --ppm 300 --band 0 --trace $(MODEL_BUILD)/training_tt.txt
	$(MODEL_BUILD)/hakro_model $(MODEL_PARAMS) error-rate --bathtub $(MODEL_BUILD)/bathtub_tt.txt
	$(CHANNEL_VENV)/bin/python model/plot.py training $(MODEL_BUILD)/training_tt.txt doc/img/training_tt.png
	$(CHANNEL_VENV)/bin/python model/plot.py bathtub $(MODEL_BUILD)/bathtub_tt.txt doc/img/bathtub_tt.png
