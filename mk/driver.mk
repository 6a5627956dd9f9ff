# becat_driver drawn by layout/becat_driver.tcl
layout-driver: build/layout/becat_driver.gds

# the script's own drc count must be zero too
build/layout/becat_driver.gds: layout/becat_driver.tcl layout/draw.tcl
	$(call draw_layout,becat_driver,&& grep -q '^drc errors = 0$$' build/layout/becat_driver.log)

layout-driver-extract: build/extracted/becat_driver.spice

build: build/layout/becat_driver.gds

.PHONY: layout-driver layout-driver-extract
