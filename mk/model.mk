# Real-number model and its records

MODEL_SOURCES := model/pocalm_model.sv model/pocalm_model_params.svh
MODEL_RUNS := build/runs/model
MODEL_CORNERS := tt slow fast

.PHONY: model model-bench-corners model-thd model-wake model-records

all: model
model: build/model/model_open_loop.vvp build/model/model_wake.vvp

# compile the model with the committed tt parameters
build/model/model_open_loop.vvp: $(MODEL_SOURCES) benches/model_open_loop_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -Wall -I model -s model_open_loop_tb -o $@ model/pocalm_model.sv benches/model_open_loop_tb.sv

build/model/model_wake.vvp: $(MODEL_SOURCES) rtl/sequencer.sv benches/model_wake_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -Wall -I model -s model_wake_tb -o $@ $(RTL_SOURCES) model/pocalm_model.sv benches/model_wake_tb.sv

# Run the model bench at one corner and keep that corner's parameters in a folder of their own
$(MODEL_RUNS)/params_%/pocalm_model_params.svh: $(MODEL_SOURCES) benches/model_bench.py benches/model_open_loop_tb.sv \
  $(NETLISTS) $(wildcard build/layout/*.gds) signoff/pocalm.toml spice/pocalm_analog.spice
	@mkdir -p $(MODEL_RUNS) $(@D)
	@echo "model bench: $*"
	@signoff sim signoff/pocalm.toml model --corner $* --out $(MODEL_RUNS)/bench_$* > $(MODEL_RUNS)/bench_$*.txt 2>&1; \
	  status=$$?; cat $(MODEL_RUNS)/bench_$*.txt; [ $$status -eq 0 ] || exit $$status; \
	  cp $(MODEL_RUNS)/bench_$*/spec/model/$*/pocalm_model_params.svh $@

model-bench-corners: $(MODEL_CORNERS:%=$(MODEL_RUNS)/params_%/pocalm_model_params.svh)

# THD against amplitude and frequency at tt, with that corner's bench parameters
model-thd: $(MODEL_RUNS)/params_tt/pocalm_model_params.svh benches/model_thd_tb.sv benches/model_records.py
	@failed=0; \
	echo "== THD against amplitude at 1093.75 Hz, tt"; \
	python3 benches/model_records.py thd-amplitude $(<D) $(MODEL_RUNS)/thd > $(MODEL_RUNS)/thd_amplitude.txt || failed=1; \
	cat $(MODEL_RUNS)/thd_amplitude.txt; \
	echo "== THD against frequency at 1 Vpp, tt"; \
	python3 benches/model_records.py thd-frequency $(<D) $(MODEL_RUNS)/thd > $(MODEL_RUNS)/thd_frequency.txt || failed=1; \
	cat $(MODEL_RUNS)/thd_frequency.txt; \
	cp $(MODEL_RUNS)/thd/thd_amplitude.csv build/model_thd_amplitude.csv || failed=1; \
	{ echo "command = make model-thd"; echo "commit = $$(git log -1 --format=%h -- model benches spice schematics layout rtl)"; \
	  echo "changed_sources = $$(git status --porcelain -- model benches spice schematics layout rtl | wc -l)"; \
	  echo "exit = $$failed"; } > $(MODEL_RUNS)/thd/run.txt; \
	exit $$failed

# wake and power-down through the sequencer at every corner
model-wake: model-bench-corners benches/model_wake_tb.sv benches/model_records.py rtl/sequencer.sv
	@failed=0; rm -f $(MODEL_RUNS)/wake.new; \
	for corner in $(MODEL_CORNERS); do \
	  python3 benches/model_records.py wake $(MODEL_RUNS)/params_$$corner $(MODEL_RUNS)/wake $$corner \
	    >> $(MODEL_RUNS)/wake.new || failed=1; \
	done; \
	mv $(MODEL_RUNS)/wake.new $(MODEL_RUNS)/wake.txt; cat $(MODEL_RUNS)/wake.txt; \
	exit $$failed

model-records: model-thd model-wake
