# ==============================================================================
# ring_law.mk  model ring table against measured codes
# ==============================================================================
RING_LAW_OUT := build/ring_law

.PHONY: ring-law

# ------------------------------------------------------------------------------
# Law check at three points
# ------------------------------------------------------------------------------
# Every band at tt, and bands 0, 15, 16 and 31 at ss and 125 C and at ff and
# -40 C. The runs go one after another, each with two simulations at a time,
# and each run's folder and log are kept under build/ring_law. A run that fails
# stops the target.
ring-law: setup build
	rm -rf $(RING_LAW_OUT)
	mkdir -p $(RING_LAW_OUT)
	$(SIGNOFF) sim benches/ring_law.toml ring_law_full --corner tt --out $(RING_LAW_OUT)/tt > $(RING_LAW_OUT)/tt.log 2>&1; \
	status=$$?; cat $(RING_LAW_OUT)/tt.log; exit $$status
	$(SIGNOFF) sim benches/ring_law.toml ring_law --corner ss --at temp=125 --out $(RING_LAW_OUT)/ss_125 \
	  > $(RING_LAW_OUT)/ss_125.log 2>&1; \
	status=$$?; cat $(RING_LAW_OUT)/ss_125.log; exit $$status
	$(SIGNOFF) sim benches/ring_law.toml ring_law --corner ff --at temp=-40 --out $(RING_LAW_OUT)/ff_m40 \
	  > $(RING_LAW_OUT)/ff_m40.log 2>&1; \
	status=$$?; cat $(RING_LAW_OUT)/ff_m40.log; exit $$status
	grep -h "^row" $(RING_LAW_OUT)/*.log
