# becat_reference drawn by layout/becat_reference.tcl
layout-reference: build/layout/becat_reference.gds

# magic exits 0 after a script error and reports unwritten cuts only as
# feedback, so the printed area and an empty feedback count are required
build/layout/becat_reference.gds: layout/becat_reference.tcl
	@mkdir -p build/layout
	rm -f build/layout/becat_reference.gds
	magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/becat_reference.tcl < /dev/null > build/layout/becat_reference.log 2>&1
	grep -E '^(area =|segments =)' build/layout/becat_reference.log
	@grep -q '^area = ' build/layout/becat_reference.log && test -s build/layout/becat_reference.gds && \
	  ! grep -qE 'problems? occurred|^Error' build/layout/becat_reference.log || \
	  { echo "layout-reference: see build/layout/becat_reference.log"; rm -f build/layout/becat_reference.gds; exit 1; }

# LVS match and the extracted reference, in seconds
layout-reference-extract: build/extracted/becat_reference.spice

build/extracted/becat_reference.spice: build/layout/becat_reference.gds build/xschem/becat_reference.spice
	signoff extract signoff/becat_reference.toml becat_reference

build: build/layout/becat_reference.gds

# the geometry test reads the drawn reference
test: build/layout/becat_reference.gds

.PHONY: layout-reference layout-reference-extract
