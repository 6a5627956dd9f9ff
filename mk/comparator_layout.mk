# becat_comparator drawn by layout/becat_comparator.tcl
layout-comparator: build/layout/becat_comparator.gds

# magic exits 0 after a script error and reports unwritten cuts only as
# feedback, so the printed area and no reported problem are required
build/layout/becat_comparator.gds: layout/becat_comparator.tcl
	@mkdir -p build/layout
	rm -f build/layout/becat_comparator.gds
	magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/becat_comparator.tcl < /dev/null > build/layout/becat_comparator.log 2>&1
	grep -E '^area = ' build/layout/becat_comparator.log
	@! grep -qE '^Error|error:|problems? occurred' build/layout/becat_comparator.log && test -s build/layout/becat_comparator.gds || \
	  { echo "layout-comparator: see build/layout/becat_comparator.log"; rm -f build/layout/becat_comparator.gds; exit 1; }

# LVS match and the extracted comparator as signoff simulates it, in seconds
layout-comparator-extract: build/extracted/becat_comparator.spice

build/extracted/becat_comparator.spice: build/layout/becat_comparator.gds build/xschem/becat_comparator.spice
	signoff extract signoff/becat_comparator.toml becat_comparator

build: build/layout/becat_comparator.gds

# the geometry test reads the drawn comparator
test: build/layout/becat_comparator.gds

.PHONY: layout-comparator layout-comparator-extract
