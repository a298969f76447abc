# drawn cells: Magic scripts and pictures
# DRC, LVS and extraction are signoff's, in each cell's configuration of kind analog.

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
DRAWN := gm_cell sum_mirror core
LAYOUT := build/layout

.PHONY: layout layout-png

layout: $(DRAWN:%=$(LAYOUT)/%.gds)

# every sign-off run simulates the drawn cells, so it rebuilds them first
signoff: layout

# magic writes into its working folder, and the subcells of a stale run would be read back
$(LAYOUT)/%.gds: layout/%.tcl
	mkdir -p $(LAYOUT)/$*
	rm -f $(LAYOUT)/$*/*.mag $@
	cd $(LAYOUT)/$* && LAYOUT_OUT=. $(MAGIC) ../../../$< > magic.log 2>&1
	cp $(LAYOUT)/$*/$*.gds $@

# core places the two leaves from their GDS
$(LAYOUT)/core.gds: $(LAYOUT)/gm_cell.gds $(LAYOUT)/sum_mirror.gds

layout-png: layout scripts/layout_png.py
	for cell in $(DRAWN); do \
	  klayout -zz -r scripts/layout_png.py -rd gds=$(LAYOUT)/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done
