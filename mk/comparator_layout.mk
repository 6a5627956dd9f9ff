# becat_comparator drawn by layout/becat_comparator.tcl
layout-comparator: build/layout/becat_comparator.gds

build/layout/becat_comparator.gds: layout/becat_comparator.tcl layout/draw.tcl
	$(call draw_layout,becat_comparator)

layout-comparator-extract: build/extracted/becat_comparator.spice

build: build/layout/becat_comparator.gds

# the geometry test reads the drawn comparator
test: build/layout/becat_comparator.gds

.PHONY: layout-comparator layout-comparator-extract
