# becat_array's schematic view for signoff: the array followed by its element
build/schematic/becat_array.spice: spice/becat_array.spice build/xschem/becat_leg.spice
	@mkdir -p $(@D)
	cat $^ > $@

# the drawn array and its wiring include, which every bench of the array reads
build: build/schematic/becat_array.spice build/layout/becat_array.gds

# the segment-length test reads the extracted array
test: build/extracted/becat_array.spice
