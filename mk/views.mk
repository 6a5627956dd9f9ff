# becat_array's schematic view for signoff: the array followed by its element
build/schematic/becat_array.spice: spice/becat_array.spice build/xschem/becat_leg.spice
	@mkdir -p $(@D)
	cat $^ > $@

# the drawn array and its wiring include, which every bench of the array reads
build: build/schematic/becat_array.spice build/layout/becat_array.gds

# the segment-length test reads the extracted array
test: build/extracted/becat_array.spice

# the extracted array with each element's parallel fingers as one kit
# device: the macro's benches run it about 2.7 times faster, with the same
# code and r50 at tt, and mismatch drawn as the mean of the fingers
build/extracted/becat_array_merged.spice: build/extracted/becat_array.spice scripts/merge_parallel_devices.py
	python3 scripts/merge_parallel_devices.py $< $@

build: build/extracted/becat_array_merged.spice
