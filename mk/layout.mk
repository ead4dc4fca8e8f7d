# Drawn cells

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := output_stage

.PHONY: layout layout-png
all: layout
layout: $(DRAWN:%=build/layout/%.gds)

# draw one cell with its Magic script, which writes the GDS into the folder it runs in
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	@echo "layout: $*"
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@; see build/layout/$*.log"; exit 1; }

# draw the output stage's picture for the documentation
layout-png: doc/output_stage_layout.png

doc/output_stage_layout.png: build/layout/output_stage.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@
