SCHEMATIC_CELLS := bias ota cmfb clockgen comparator refgen trim_dac

.PHONY: schematics

schematics:
	@for cell in $(SCHEMATIC_CELLS); do echo "tclsh cells/$$cell.tcl"; tclsh cells/$$cell.tcl || exit 1; done
