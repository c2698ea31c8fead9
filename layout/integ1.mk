# layout/integ1.mk: the first integrator's drawn cells. Use as 'make -f layout/integ1.mk' from the
# project root, or include it from the Makefile.
#   integ1-layout   build/layout/{bootsw,sc1,ota1}.gds (and .mag) from layout/integ1.tcl, then the top
#                   cell integ1.gds in a second run on those GDS
#   integ1-png      docs/integ1_layout.png from those GDS
#   integ1-extract  build/extracted_merged/{bootsw,sc1,ota1,integ1}.spice (merged devices, capacitance)
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: integ1-layout integ1-png

integ1-layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ1.tcl </dev/null
	INTEG1_CELLS=integ1 magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ1.tcl </dev/null

integ1-png: integ1-layout
	$(PYTHON_EXE) layout/png.py

# integ1-extract: build/extracted_merged/{bootsw,sc1,ota1,integ1}.spice from the GDS above, capacitance
# only, parallel devices merged (layout/extract.tcl); signoff takes them through the cells'
# `extracted` key (signoff/integ1.toml, signoff/gridsense.toml). One Magic a cell.
.PHONY: integ1-extract
integ1-extract: build/extracted_merged/stamp

# rebuilt when a drawn cell, its schematic or a layout script changes
build/extracted_merged/stamp: layout/integ1.tcl layout/extract.tcl layout/integ1.mk \
		cells/bootsw.spice cells/sc1.spice cells/ota1.spice cells/integ1.spice $(wildcard layout/*.py)
	$(MAKE) -f layout/integ1.mk integ1-layout
	for c in bootsw sc1 ota1 integ1; do \
	  EXTRACT_CELL=$$c magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null || exit 1; \
	  test -s build/extracted_merged/$$c.spice || exit 1; \
	done
	touch $@
