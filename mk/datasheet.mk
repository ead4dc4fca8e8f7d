# Datasheet runs, table and plots

DATASHEET_RUNS := build/datasheet/runs
CI_VALUES := doc/ci_a66baab_values.csv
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

# Run the short benches on schematics at every corner for the table's schematic columns.
datasheet-schematic-runs: all
	failed=0; for corner in tt slow fast; do for bench in $(DATASHEET_BENCHES); do \
	  scripts/datasheet_run.sh $$bench $$corner schematic || failed=1; done; done; \
	scripts/datasheet_run.sh noise tt schematic temp=85 || failed=1; exit $$failed

# Rerun the model's records and write the model's column of the table
datasheet-model-values: model-records
	python3 scripts/model_values.py $(MODEL_RUNS) --note "Runs of make model-records on commit $$(git rev-parse --short HEAD)." > doc/model_values.csv.new
	mv doc/model_values.csv.new doc/model_values.csv

# Print the electrical characteristics table from the CI figures and the schematic runs.
datasheet-table:
	python3 scripts/datasheet_table.py extracted=$(CI_VALUES) model=doc/model_values.csv \
	  $(foreach corner,tt slow fast,$(foreach bench,$(DATASHEET_BENCHES),schematic=$(DATASHEET_RUNS)/$(bench)-$(corner)-schematic)) \
	  schematic=$(DATASHEET_RUNS)/noise-tt-temp_85-schematic

# Remake the plots from the kept runs. A missing run fails.
datasheet-plots:
	python3 -c "import matplotlib" 2> /dev/null || python3 -m pip install --quiet matplotlib
	python3 scripts/datasheet_plots.py thd $(DATASHEET_RUNS)/thd-tt-extracted doc/thd_spectrum.png
	python3 scripts/datasheet_plots.py loop $(DATASHEET_RUNS)/loop-tt-extracted doc/loop_gain.png
	python3 scripts/datasheet_plots.py noise $(DATASHEET_RUNS)/noise-tt-temp_85-extracted doc/noise_density.png
	python3 scripts/datasheet_plots.py whole $(DATASHEET_RUNS)/whole-tt-extracted doc/wake_waveform.png
	python3 scripts/datasheet_plots.py model_thd build/runs/model/thd doc/model_thd_amplitude.png

# Remake the transistor plots from one kept CI run folder, a copy of the CI clone's
# build/signoff/pocalm/spec with a run.txt naming its command and commit
CI_RUN := build/datasheet/runs/ci

.PHONY: datasheet-ci-plots
datasheet-ci-plots:
	python3 -c "import matplotlib" 2> /dev/null || python3 -m pip install --quiet matplotlib
	scripts/noise_density.sh $(CI_RUN)
	python3 scripts/datasheet_plots.py thd $(CI_RUN) doc/thd_spectrum.png
	python3 scripts/datasheet_plots.py loop $(CI_RUN) doc/loop_gain.png
	python3 scripts/datasheet_plots.py noise $(CI_RUN) doc/noise_density.png
	python3 scripts/datasheet_plots.py whole $(CI_RUN) doc/wake_waveform.png
