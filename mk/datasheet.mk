# Datasheet runs, table and plots

DATASHEET_RUNS := build/datasheet/runs
DATASHEET_BENCHES := loop floor_loop buffer_loop idle thd
DATASHEET_PLOTS := doc/thd_spectrum.png doc/loop_gain.png doc/noise_density.png doc/wake_waveform.png doc/model_thd_amplitude.png

.PHONY: datasheet-runs datasheet-schematic-runs datasheet-model-values datasheet-table datasheet-plots

# Run the extracted benches that the plots read, one at a time. The whole bench takes
# several CPU minutes.
datasheet-runs: all
	scripts/datasheet_run.sh thd tt extracted
	scripts/datasheet_run.sh loop tt extracted
	scripts/datasheet_run.sh noise tt extracted temp=85
	scripts/noise_density.sh $(DATASHEET_RUNS)/noise-tt-temp_85-extracted
	scripts/datasheet_run.sh whole tt extracted

# Run the short benches on schematics at every corner, and the whole bench at tt, for
# the table's schematic columns.
datasheet-schematic-runs: all
	failed=0; for corner in tt slow fast; do for bench in $(DATASHEET_BENCHES); do \
	  scripts/datasheet_run.sh $$bench $$corner schematic || failed=1; done; done; \
	scripts/datasheet_run.sh noise tt schematic temp=85 || failed=1; \
	scripts/datasheet_run.sh whole tt schematic || failed=1; exit $$failed

# Rerun the model's records and write the model's column of the table
datasheet-model-values: model-records
	python3 scripts/model_values.py $(MODEL_RUNS) --note "Runs of make model-records on commit $$(git rev-parse --short HEAD)." > doc/model_values.csv.new
	mv doc/model_values.csv.new doc/model_values.csv

# Print the electrical characteristics table from the CI figures and the schematic runs.
datasheet-table:
	python3 scripts/datasheet_table.py extracted=doc/ci_c1197f2_values.csv model=doc/model_values.csv \
	  $(foreach corner,tt slow fast,$(foreach bench,$(DATASHEET_BENCHES),schematic=$(DATASHEET_RUNS)/$(bench)-$(corner)-schematic)) \
	  schematic=$(DATASHEET_RUNS)/noise-tt-temp_85-schematic schematic=$(DATASHEET_RUNS)/whole-tt-schematic

# Remake the plots from the kept runs. A missing run fails.
datasheet-plots:
	python3 -c "import matplotlib" 2> /dev/null || python3 -m pip install --quiet matplotlib
	python3 scripts/datasheet_plots.py thd $(DATASHEET_RUNS)/thd-tt-extracted doc/thd_spectrum.png
	python3 scripts/datasheet_plots.py loop $(DATASHEET_RUNS)/loop-tt-extracted doc/loop_gain.png
	python3 scripts/datasheet_plots.py noise $(DATASHEET_RUNS)/noise-tt-temp_85-extracted doc/noise_density.png
	python3 scripts/datasheet_plots.py whole $(DATASHEET_RUNS)/whole-tt-extracted doc/wake_waveform.png
	python3 scripts/datasheet_plots.py model_thd build/runs/model/thd doc/model_thd_amplitude.png
