# layout/integ1.mk: the first integrator's drawn cells. Use as 'make -f layout/integ1.mk' from the
# project root, or include it from the Makefile.
#   integ1-layout   build/layout/{bootsw,sc1,ota1}.gds (and .mag) from layout/integ1.tcl, then the top
#                   cell integ1.gds in a second run on those GDS
#   integ1-png      docs/integ1_layout.png from those GDS
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: integ1-layout integ1-png

integ1-layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ1.tcl </dev/null
	INTEG1_CELLS=integ1 magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ1.tcl </dev/null

integ1-png: integ1-layout
	$(PYTHON_EXE) layout/png.py
