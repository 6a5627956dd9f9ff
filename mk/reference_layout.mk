# becat_reference drawn by layout/becat_reference.tcl
layout-reference: build/layout/becat_reference.gds

build/layout/becat_reference.gds: layout/becat_reference.tcl layout/draw.tcl
	$(call draw_layout,becat_reference)

layout-reference-extract: build/extracted/becat_reference.spice

build: build/layout/becat_reference.gds

# the geometry test reads the drawn reference
test: build/layout/becat_reference.gds

.PHONY: layout-reference layout-reference-extract
