# ==============================================================================
# plot.mk  eye and bathtub plots of the lane
# ==============================================================================
LANE_RUN    ?= build/signoff/hakro_rx.sim.lane/spec/lane/tt
SS_RUN      ?= build/signoff/hakro_rx
SS_REVISION ?= $(shell git -C $(SS_RUN) rev-parse --short HEAD)

.PHONY: eye-plot eye-plot-ss bathtub-plot-ss

# Uses the plotting environment of channel.mk, since nothing that CI runs may
# import matplotlib.
eye-plot: $(CHANNEL_VENV)/bin/python
	$(CHANNEL_VENV)/bin/python benches/eye_plot.py $(LANE_RUN) doc/img/eye_tt.png

# ------------------------------------------------------------------------------
# Slow corner of a sign-off run
# ------------------------------------------------------------------------------
# Each picture keeps the run that made it in a PNG text chunk, which the
# datasheet reads for its caption.
eye-plot-ss: $(CHANNEL_VENV)/bin/python
	$(CHANNEL_VENV)/bin/python benches/eye_plot.py $(SS_RUN)/spec/lane/ss doc/img/eye_ss.png --vdd 1.71 \
	    --title "slow corner (ss, 1.71 V, 125 C), extracted ring"
	$(PYTHON) doc/png_source.py doc/img/eye_ss.png \
	    "lane bench of hakro_rx at ss in the run of revision $(SS_REVISION), schematic blocks with the extracted ring"

# The model reruns its error-rate estimate from the parameters that the run's
# model bench measured at ss, which takes well under a CPU minute.
bathtub-plot-ss: $(MODEL_BUILD)/hakro_model $(CHANNEL_VENV)/bin/python
	@mkdir -p $(MODEL_BUILD)/bathtub_ss
	cd $(MODEL_BUILD)/bathtub_ss && $(abspath $(MODEL_BUILD))/hakro_model $(abspath $(SS_RUN))/spec/model/ss/params \
	    error-rate --ppm 300 --bathtub bathtub_ss.txt > error_rate.log
	$(CHANNEL_VENV)/bin/python model/plot.py bathtub $(MODEL_BUILD)/bathtub_ss/bathtub_ss.txt doc/img/bathtub_ss.png
	assumed="$$(sed -n 's/^# offset_ui log10_ber: //p' $(MODEL_BUILD)/bathtub_ss/bathtub_ss.txt)" && \
	    $(PYTHON) doc/png_source.py doc/img/bathtub_ss.png "model at ss with the parameters that the model \
	bench of hakro_rx measured in the run of revision $(SS_REVISION), $$assumed"
