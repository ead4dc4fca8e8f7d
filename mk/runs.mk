# Recorded runs outside CI

RUNS_DIR := build/runs

.PHONY: skew-run pop-mismatch pop-offset-3sigma pop-en-fall-20hz

# Shift stage2's leg sinks by 1 uA, about 6 sigma of a leg's mismatch, first
# halving the skew to 10 % on both legs, then raising it to 30 %. Every case runs
# and is recorded; the target fails at the end if any run failed or missed a row.
skew-run: netlists
	@mkdir -p $(RUNS_DIR)
	failed=0; for case in toward:36u:44u away:28u:52u; do \
	  name=$${case%%:*}; rest=$${case#*:}; gp=$${rest%%:*}; gn=$${rest#*:}; \
	  rm -rf build/skew_$$name; cp -r build/schematic build/skew_$$name; \
	  sed -i -e "s/^XMsp sp m VSS VSS sg13_hv_nmos w=32u/XMsp sp m VSS VSS sg13_hv_nmos w=$$gp/" \
	         -e "s/^XMsn sn m VSS VSS sg13_hv_nmos w=48u/XMsn sn m VSS VSS sg13_hv_nmos w=$$gn/" build/skew_$$name/stage2.spice; \
	  grep -q "^XMsp .* w=$$gp " build/skew_$$name/stage2.spice && grep -q "^XMsn .* w=$$gn " build/skew_$$name/stage2.spice \
	    || { echo "skew edit of stage2 failed"; exit 1; }; \
	  for corner in tt slow fast; do \
	    echo "== skew $$name at $$corner"; \
	    log=$(RUNS_DIR)/skew_$${name}_$$corner.txt; \
	    signoff sim signoff/pocalm.toml idle --corner $$corner --samples 0 -D netlists=skew_$$name \
	      --out $(RUNS_DIR)/skew_$${name}_$$corner > $$log 2>&1; status=$$?; cat $$log; \
	    [ $$status -eq 0 ] || failed=1; \
	  done; \
	done; exit $$failed

# Run the whole bench on five mismatch samples at the typical corner.
pop-mismatch: all
	@mkdir -p $(RUNS_DIR)
	signoff sim signoff/pocalm.toml whole --corner tt --samples 5 --out $(RUNS_DIR)/pop_mismatch > $(RUNS_DIR)/pop_mismatch.txt 2>&1; \
	  status=$$?; cat $(RUNS_DIR)/pop_mismatch.txt; exit $$status

# Run the whole bench with a 0.5 mV offset in series with stage1's non-inverting
# input, each sign in turn. 0.5 mV is the 3-sigma input-referred offset of the whole
# driver (idle bench, 30 samples), all of it put in stage1.
pop-offset-3sigma: all
	@mkdir -p $(RUNS_DIR)
	failed=0; for case in plus:0.5m minus:-0.5m; do \
	  name=$${case%%:*}; offset=$${case#*:}; \
	  rm -rf build/offset_$$name; cp -r build/schematic build/offset_$$name; \
	  sed -i -e "s/^XMa fa inp tail tail /XMa fa inp_offset tail tail /" \
	         -e "s/^XMb fb inn tail tail /voffset inp_offset inp $$offset\nXMb fb inn tail tail /" build/offset_$$name/stage1.spice; \
	  grep -q "^voffset inp_offset inp $$offset$$" build/offset_$$name/stage1.spice \
	    && grep -q "^XMa fa inp_offset " build/offset_$$name/stage1.spice || { echo "offset edit of stage1 failed"; exit 1; }; \
	  echo "== stage1 offset $$offset"; \
	  log=$(RUNS_DIR)/pop_offset_$$name.txt; \
	  signoff sim signoff/pocalm.toml whole --corner tt --samples 0 -D netlists=offset_$$name \
	    --out $(RUNS_DIR)/pop_offset_$$name > $$log 2>&1; status=$$?; cat $$log; \
	  [ $$status -eq 0 ] || failed=1; \
	done; exit $$failed

# Run the whole bench with a 20 Hz, 1 Vpp tone and EN falling at its first peak.
pop-en-fall-20hz: all
	@mkdir -p $(RUNS_DIR)
	signoff sim signoff/pocalm.toml whole --corner tt --samples 0 --at freq=20 --at sleep_delay=12.5m \
	  --out $(RUNS_DIR)/pop_en_fall_20hz > $(RUNS_DIR)/pop_en_fall_20hz.txt 2>&1; \
	  status=$$?; cat $(RUNS_DIR)/pop_en_fall_20hz.txt; exit $$status

