# Sequencer bench around the model, and the sequencer's flow

# The model bench's stand-in can be given here while the model is being written.
SEQ_MODEL ?= model/pocalm_model.sv
SEQ_MODEL_DIR ?= $(patsubst %/,%,$(dir $(SEQ_MODEL)))
SEQ_OUT := $(or $(SIGNOFF_DIR),build/seq)

.PHONY: seq-bench seq-flow

# Run the bench and fail when it stops early or leaves out a figure
seq-bench: $(RTL_SOURCES) benches/seq_tb.sv
	@mkdir -p $(SEQ_OUT)
	@echo "seq-bench: compiling the sequencer with $(SEQ_MODEL)"
	@iverilog -g2012 -Wall -I $(SEQ_MODEL_DIR) -s seq_tb -o $(SEQ_OUT)/seq_tb.vvp \
	  $(RTL_SOURCES) $(SEQ_MODEL) benches/seq_tb.sv
	@vvp -n $(SEQ_OUT)/seq_tb.vvp > $(SEQ_OUT)/seq_tb.log 2>&1; status=$$?; \
	  cat $(SEQ_OUT)/seq_tb.log; \
	  [ $$status -eq 0 ] || { echo "seq-bench: vvp exited with status $$status"; exit 1; }; \
	  for figure in failures unknown_outputs; do \
	    grep -qE "^$$figure = [0-9]+$$" $(SEQ_OUT)/seq_tb.log || { echo "seq-bench: $$figure missing"; exit 1; }; \
	  done

# Route the sequencer and time it at both libraries
seq-flow:
	@bash flow/seq_flow.sh
