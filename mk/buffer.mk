# Buffer and shifter runs outside CI

SHIFTER_CASES := tt slow fast $(CROSSINGS)
BUFFER_CASES := tt slow fast tt_hot

.PHONY: shifter-crossings buffer-corners

$(CROSSING_DIR)/buffer_loop_%.log: benches/buffer_loop.sp build/schematic/cm_buffer.spice $(CROSSING_DIR)/.spiceinit
	@echo "buffer_loop: $*"
	@{ head -n 1 $<; $(call case_header,$*); \
	  echo '.include $(abspath build/schematic/cm_buffer.spice)'; \
	  tail -n +2 $<; } > $(CROSSING_DIR)/buffer_loop_$*.sp
	@cd $(CROSSING_DIR) && ngspice -b buffer_loop_$*.sp > buffer_loop_$*.log 2>&1

# print every case's figures, one line each
shifter-crossings: $(SHIFTER_CASES:%=$(CROSSING_DIR)/shifters_%.log)
	@for c in $(SHIFTER_CASES); do \
	  printf '%-13s ' $$c; grep -E '^[a-z0-9_]+ = ' $(CROSSING_DIR)/shifters_$$c.log | tr '\n' ' '; echo; done

buffer-corners: $(BUFFER_CASES:%=$(CROSSING_DIR)/buffer_loop_%.log)
	@for c in $(BUFFER_CASES); do \
	  printf '%-7s ' $$c; grep -E '^[a-z0-9_]+ = ' $(CROSSING_DIR)/buffer_loop_$$c.log | tr '\n' ' '; echo; done
