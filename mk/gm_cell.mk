# gm_cell layout

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: gm_cell-layout gm_cell-png

gm_cell-layout: build/layout/gm_cell.gds

# magic writes into its working folder, so it runs from the project root with a relative output
build/layout/gm_cell.gds: layout/gm_cell.tcl
	mkdir -p build/layout
	LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/gm_cell.log 2>&1
	test -s $@

gm_cell-png: build/layout/gm_cell.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=doc/gm_cell_layout.png
