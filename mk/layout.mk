# ==============================================================================
# layout.mk  drawn ring from the Magic script
# ==============================================================================
MAGIC        ?= magic
MAGIC_RC     ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_BUILD ?= build/layout

.PHONY: layout

layout: $(LAYOUT_BUILD)/ring.gds

# Magic leaves a script error in its log and still exits with 0, so the rule
# removes the old GDS first and fails when no new one was written.
$(LAYOUT_BUILD)/ring.gds: layout/ring.tcl
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	cd $(LAYOUT_BUILD) && RING_OUT=ring.gds $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
		$(abspath layout/ring.tcl) > magic.log 2>&1 < /dev/null
	@test -s $@ || { grep -i error $(LAYOUT_BUILD)/magic.log; echo "layout: no GDS written"; exit 1; }
	@grep '^ring:' $(LAYOUT_BUILD)/magic.log
