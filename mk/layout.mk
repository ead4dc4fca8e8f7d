# Drawn cells

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := output_stage floor_p floor_n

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

# both floor amplifiers source the shared rows and channel
build/layout/floor_p.gds build/layout/floor_n.gds: layout/floor_rows.tcl

# draw each drawn cell's picture for the documentation
layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@
