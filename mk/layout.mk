# sum_mirror layout: Magic script, DRC in Magic and KLayout, LVS, extraction and picture

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
KLAYOUT_DRC := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
LAYOUT := build/layout

.PHONY: layout layout-drc layout-lvs layout-pex layout-png layout-check

layout: $(LAYOUT)/sum_mirror.gds $(LAYOUT)/sum_mirror_schematic.spice

# the drawn block is signed off on its own, so every sign-off run rebuilds it first
signoff: layout

$(LAYOUT)/sum_mirror.gds: layout/sum_mirror.tcl
	mkdir -p $(LAYOUT)
	rm -rf $(LAYOUT)/*.mag $(LAYOUT)/*.gds $(LAYOUT)/extract
	cd $(LAYOUT) && $(MAGIC) ../../layout/sum_mirror.tcl > magic.log 2>&1
	test -s $@

# LVS reference: the schematic without its wire-load estimates, which extraction replaces
$(LAYOUT)/sum_mirror_schematic.spice: build/xschem/sum_mirror.spice
	mkdir -p $(LAYOUT)
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^CW[0-9]/d' $< > $@

layout-drc: layout
	cd $(LAYOUT) && $(MAGIC) ../../layout/drc.tcl > drc_magic.log 2>&1
	grep -q '^DRC total 0$$' $(LAYOUT)/drc_magic.log
	klayout -b -r $(KLAYOUT_DRC) -rd input=$(LAYOUT)/sum_mirror.gds -rd top_cell=sum_mirror \
	  -rd report=$(LAYOUT)/drc_klayout.xml -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 \
	  > $(LAYOUT)/drc_klayout.log 2>&1
	! grep -q '<item>' $(LAYOUT)/drc_klayout.xml
	@echo "sum_mirror: no DRC error in Magic or in the KLayout deck"

# Magic's extraction: one netlist for LVS and one with wiring capacitance, no resistance
$(LAYOUT)/sum_mirror_pex.spice $(LAYOUT)/sum_mirror_lvs_layout.spice &: $(LAYOUT)/sum_mirror.gds layout/extract.tcl
	cd $(LAYOUT) && mkdir -p extract && $(MAGIC) ../../layout/extract.tcl > extract.log 2>&1
	test -s $(LAYOUT)/sum_mirror_pex.spice

layout-lvs: layout $(LAYOUT)/sum_mirror_lvs_layout.spice
	cd $(LAYOUT) && PDK_ROOT=$(PDK_ROOT) netgen -batch lvs "sum_mirror_lvs_layout.spice sum_mirror" \
	  "sum_mirror_schematic.spice sum_mirror" ../../layout/lvs_setup.tcl lvs.out > netgen.log 2>&1
	grep -q 'Circuits match uniquely' $(LAYOUT)/lvs.out
	! grep -q 'Property errors were found' $(LAYOUT)/lvs.out
	@echo "sum_mirror: layout matches the schematic"

layout-pex: $(LAYOUT)/sum_mirror_pex.spice

layout-png: $(LAYOUT)/sum_mirror.gds
	klayout -zz -r layout/sum_mirror_png.py -rd gds=$(LAYOUT)/sum_mirror.gds -rd png=doc/sum_mirror_layout.png

layout-check: layout-drc layout-lvs layout-pex
