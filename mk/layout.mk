# ==============================================================================
# layout.mk  drawn ring from the Magic script
# ==============================================================================
MAGIC        ?= magic
MAGIC_RC     ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD ?= build/layout

.PHONY: layout

layout: $(LAYOUT_BUILD)/ring.gds $(LAYOUT_BUILD)/ring_merged.spice

# Magic leaves a script error in its log and still exits with 0, so the rule
# removes the old GDS first and fails when no new one was written.
# ------------------------------------------------------------------------------
# Layout and its merged extraction
# ------------------------------------------------------------------------------
$(LAYOUT_BUILD)/ring.gds: layout/ring.tcl
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	cd $(LAYOUT_BUILD) && RING_OUT=ring.gds $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
		$(abspath layout/ring.tcl) > magic.log 2>&1 < /dev/null
	@test -s $@ || { grep -i error $(LAYOUT_BUILD)/magic.log; echo "layout: no GDS written"; exit 1; }
	@grep '^ring:' $(LAYOUT_BUILD)/magic.log

# Parallel fingers of Magic's extraction joined, for simulation
$(LAYOUT_BUILD)/ring_merged.spice: $(LAYOUT_BUILD)/ring.gds layout/merge_devices.py
	$(SIGNOFF) extract signoff/hakro_ring.toml ring -D ring_netlist=
	$(PYTHON) layout/merge_devices.py build/extracted/ring.spice $@

# ------------------------------------------------------------------------------
# Picture for the block document
# ------------------------------------------------------------------------------
PYTHON_EXE ?= python3

.PHONY: layout-image

layout-image: $(LAYOUT_BUILD)/ring.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $(LAYOUT_BUILD)/ring.gds doc/img/ring_layout.png 1400 120
