# Pocalm build

CELLS := stage1 stage2 output_stage floor_p floor_n cm_buffer bias wake level_up level_down feedback compensation
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2
NETLISTS := $(CELLS:%=build/schematic/%.spice)

.PHONY: all netlists whole test clean
all: netlists rtl

# run the whole driver at the typical corner and print its figures
whole: all
	signoff sim signoff/pocalm.toml whole --corner tt

# run the sequencer testbench and the measurement tests
test: all
	$(MAKE) rtl-test
	python3 -m pytest --version > /dev/null 2>&1 || python3 -m pip install --quiet pytest
	python3 -m pytest -q tests

netlists: $(NETLISTS)

# netlist one leaf cell
build/schematic/%.spice: schematics/%.sch
	@mkdir -p build/schematic $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath build/schematic) -N $*.spice $< > build/schematic/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subckt"; exit 1; }

clean:
	rm -rf build

-include mk/*.mk
