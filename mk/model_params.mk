# ==============================================================================
# model_params.mk  typical model parameter folder from the block decks
# ==============================================================================
TYPICAL_PARAMS ?= build/typical_params

.PHONY: typical-params

# ------------------------------------------------------------------------------
# Typical folder
# ------------------------------------------------------------------------------
# Runs bench model at tt through signoff, which supplies the kit and the cells,
# and stops it once the folder is written and read back, before the model runs.
# signoff then reports the model's rows as not measured and exits 1, so its
# status is not used; the folder exists only if the blocks were measured.
typical-params:
	@test -n "$(TYPICAL_PARAMS)" || { echo "typical-params: TYPICAL_PARAMS is empty"; exit 1; }
	rm -rf $(TYPICAL_PARAMS)
	-HAKRO_PARAMS_OUT=$(abspath $(TYPICAL_PARAMS)) $(SIGNOFF) sim $(CONFIG) model --corner tt
	@test -f $(TYPICAL_PARAMS)/params.txt || { echo "typical-params: no params.txt in $(TYPICAL_PARAMS)"; exit 1; }
	@echo "typical-params: wrote $(TYPICAL_PARAMS)"
