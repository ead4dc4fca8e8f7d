# Recorded runs outside CI

RUNS_DIR := build/runs

.PHONY: skew-run pop-mismatch pop-offset-3sigma pop-en-fall-20hz whole-en-low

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

# Run the whole bench on five mismatch samples at the typical corner, two at a time.
pop-mismatch: all
	@mkdir -p $(RUNS_DIR)
	signoff sim signoff/pocalm.toml whole --corner tt --samples 5 -j 2 --out $(RUNS_DIR)/pop_mismatch > $(RUNS_DIR)/pop_mismatch.txt 2>&1; \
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


# Run the whole bench with EN low for 50 us in the middle of its power-down, at tt.
# Print the largest 20 us step from EN's fall, the second wake's settling from EN,
# and the time ASLEEP takes to rise after EN falls, which is the least EN-low time
# that leaves the full 1 ms wake.
whole-en-low: all
	@mkdir -p $(RUNS_DIR)
	@echo "== whole bench, EN low for 50 us, tt"
	@signoff sim signoff/pocalm.toml whole --corner tt --samples 0 --at tlow=50u \
	  --out $(RUNS_DIR)/whole_en_low > $(RUNS_DIR)/whole_en_low.txt 2>&1; status=$$?; \
	  cat $(RUNS_DIR)/whole_en_low.txt; \
	  for figure in step_sleep_mv again_ready_ms again_settle_ms asleep_rise_ms; do \
	    grep -shE "^$$figure = " $(RUNS_DIR)/whole_en_low/spec/whole/*/post.log \
	      || { echo "$$figure: not measured"; status=1; }; \
	  done; exit $$status

# Crossings of every block's shortest bench
CROSSING_BENCHES := loop floor_loop buffer_loop idle
CROSSING_LOGS := $(CROSSING_BENCHES:%=$(CROSSING_DIR)/%.txt) $(CROSSINGS:%=$(CROSSING_DIR)/shifters_%.status)
comma := ,

# figures that every case must print
crossing_figures_loop := ugf_load_mhz pm_load_deg ugf_cap_mhz pm_cap_deg
crossing_figures_floor_loop := pm_p_deg pm_n_deg gain_p_idle_db gain_n_idle_db
crossing_figures_buffer_loop := pm_deg ugf_hz offset_mv
crossing_figures_idle := iq_ma i_mp_ma i_mn_ma power_mw offset_mv
crossing_figures_shifters := up_flip down_flip up_absent

.PHONY: crossings
.NOTPARALLEL: crossings

# Give the crossings to signoff as corners of a configuration of their own, kept in
# the build folder because CI runs every configuration under signoff/.
$(CROSSING_DIR)/crossings.toml: mk/bench_corners.mk
	@mkdir -p $(@D)
	@{ echo 'include = "signoff/pocalm.toml"'; $(foreach case,$(CROSSINGS),$(call case_corner,$(case));) } > $@

# Run one bench at every crossing, two simulations at once. A failed run is written
# into the log, so that the other benches still run.
$(CROSSING_BENCHES:%=$(CROSSING_DIR)/%.txt): $(CROSSING_DIR)/%.txt: benches/%.sp $(CROSSING_DIR)/crossings.toml \
  $(NETLISTS) build/layout/output_stage.gds signoff/pocalm.toml benches/measure.py $(wildcard spice/*.spice benches/lib/*.spice)
	@echo "$*: running at $(CROSSINGS)"
	@signoff sim $(CROSSING_DIR)/crossings.toml $* --corner $(subst $() ,$(comma),$(CROSSINGS)) --samples 0 -j 2 \
	  --out $(CROSSING_DIR)/$* > $@ 2>&1 || echo "signoff sim exited with status $$?" >> $@

# Run one shifter case and record its exit status. Make runs a recursive make even
# under -n, so the status is written only in a real run.
$(CROSSING_DIR)/shifters_%.status: benches/shifters.sp build/schematic/level_up.spice build/schematic/level_down.spice
	@$(MAKE) --no-print-directory $(CROSSING_DIR)/shifters_$*.log; \
	  $(if $(findstring n,$(firstword -$(MAKEFLAGS))),true,echo $$? > $@)

# check one bench's runs, print its figures and rows, and set failed on any fault
define crossing_check
echo "== $(1)"; \
grep -E '^$(1) |exited with status' $(CROSSING_DIR)/$(1).txt; \
! grep -q 'exited with status' $(CROSSING_DIR)/$(1).txt || failed=1; \
for case in $(CROSSINGS); do \
  run=$(CROSSING_DIR)/$(1)/spec/$(1)/$$case; \
  for figure in $(crossing_figures_$(1)); do \
    cat $$run/run.log $$run/post.log 2>/dev/null | grep -q "^$$figure = " \
      || { echo "$(1): $$figure missing at $$case"; failed=1; }; \
  done; \
done; \
grep -q '^row ' $(CROSSING_DIR)/$(1).txt || { echo "$(1): no row was judged"; failed=1; }; \
grep '^row ' $(CROSSING_DIR)/$(1).txt; \
! grep '^row ' $(CROSSING_DIR)/$(1).txt | grep -qv ', met ' || failed=1;
endef

# Print every figure of every crossing, and fail at the end if any run failed or
# missed a row. The floor loops' idle gain is a design target and is only marked.
crossings: all $(CROSSING_LOGS)
	@failed=0; \
	echo "== shifters"; \
	for case in $(CROSSINGS); do \
	  log=$(CROSSING_DIR)/shifters_$$case.log; \
	  printf '%-13s ' $$case; grep -sE '^[a-z0-9_]+ = ' $$log | tr '\n' ' '; echo; \
	  [ "$$(cat $(CROSSING_DIR)/shifters_$$case.status)" = 0 ] || { echo "shifters: ngspice failed at $$case"; failed=1; }; \
	  for figure in $(crossing_figures_shifters); do \
	    grep -qsE "^$$figure = 1$$" $$log || { echo "shifters: $$figure is not 1 at $$case"; failed=1; }; \
	  done; \
	done; \
	$(foreach bench,$(CROSSING_BENCHES),$(call crossing_check,$(bench))) \
	echo "== floor loop gain at the idle point against the 40 dB design target"; \
	for case in $(CROSSINGS); do \
	  printf '%-13s ' $$case; \
	  grep -shE '^gain_[pn]_idle_db = ' $(CROSSING_DIR)/floor_loop/spec/floor_loop/$$case/post.log \
	    | awk '{ printf "%s = %s%s  ", $$1, $$3, ($$3 < 40 ? " (under target)" : "") }'; echo; \
	done; \
	[ $$failed -eq 0 ] || echo "crossings: a run failed or missed a row"; \
	exit $$failed
