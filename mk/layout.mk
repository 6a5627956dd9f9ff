# becat_array drawn by layout/becat_array.tcl
LAYOUT_MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/becat_array.gds

# draw_layout CELL [CHECK]: layout/CELL.tcl in Magic, writing
# build/layout/CELL.gds. Magic exits 0 after a script error and reports
# unwritten cuts only as feedback, so the printed area is required and an
# error or a reported problem fails; CHECK is one more test of the log.
define draw_layout
	@mkdir -p build/layout
	rm -f build/layout/$(1).gds
	magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/$(1).tcl < /dev/null > build/layout/$(1).log 2>&1
	grep -E '^[a-z ]+ = ' build/layout/$(1).log
	@grep -q '^area = ' build/layout/$(1).log && test -s build/layout/$(1).gds && \
	  ! grep -qiE '^error|error:|invalid command|problems? occurred' build/layout/$(1).log $(2) || \
	  { echo "$(1): see build/layout/$(1).log"; rm -f build/layout/$(1).gds; exit 1; }
endef

# LVS match and the extracted netlist of a drawn block, in seconds
build/extracted/becat_%.spice: build/layout/becat_%.gds build/xschem/becat_%.spice
	signoff extract signoff/becat_$*.toml becat_$*

# magic exits 0 after a script error, so the printed area is required too
build/layout/becat_array.gds build/layout/becat_array_wiring.spice &: layout/becat_array.tcl spice/becat_array.spice
	@mkdir -p build/layout
	rm -f build/layout/becat_array.gds build/layout/becat_array_wiring.spice
	magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/becat_array.tcl < /dev/null > build/layout/becat_array.log 2>&1
	grep -E '^(columns =|area =|poly area =|stripes =|base centroid =|gate pins =|corner pin|wiring_[a-z_]+ =|element share|strip widths:)' build/layout/becat_array.log
	@grep -q '^area = ' build/layout/becat_array.log && test -s build/layout/becat_array.gds && \
	  test -s build/layout/becat_array_wiring.spice || { echo "layout: see build/layout/becat_array.log"; exit 1; }

# LVS match and Magic's extracted array, in seconds; the merge of its
# parallel fingers is the netlist that the benches simulate
layout-extract: build/extracted/becat_array.spice

build/extracted/becat_array.spice: build/layout/becat_array.gds build/schematic/becat_array.spice
	signoff extract -D extracted= signoff/becat_array.toml becat_array

layout-picture: build/layout/becat_array.gds build/layout/becat_reference.gds build/layout/becat_comparator.gds \
                build/layout/becat_driver.gds scripts/plot_layout.py
	@test -n "$$PYTHON_EXE" || { echo "layout-picture: PYTHON_EXE (a Python with KLayout's module) is not set"; exit 1; }
	$$PYTHON_EXE scripts/plot_layout.py

.PHONY: layout layout-extract layout-picture
