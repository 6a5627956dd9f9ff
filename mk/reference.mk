# block_bench BENCH CORNER: runs benches/BENCH.sp in build/bench/BENCH/CORNER
define block_bench
	@rm -rf build/bench/$(1)/$(2) && mkdir -p build/bench/$(1)/$(2)
	@printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/bench/$(1)/$(2)/.spiceinit
	sh benches/corner.sh $(2) benches/$(1).sp $(CURDIR) > build/bench/$(1)/$(2)/deck.sp
	cd build/bench/$(1)/$(2) && ngspice -b deck.sp > run.log 2>&1
	@grep -E '^[a-z_0-9]+ = ' build/bench/$(1)/$(2)/run.log | tee build/bench/$(1)/$(2)/figures.txt | sed 's/^/$(2) /'
	@! grep -qE 'failed|Error|= *$$' build/bench/$(1)/$(2)/run.log || { echo "$(1) at $(2): a measurement failed, see build/bench/$(1)/$(2)/run.log"; exit 1; }
endef

reference-bench: reference-bench-tt
driver-bench: driver-bench-tt
reference-bench-corners: $(BLOCK_CORNERS:%=reference-bench-%)
driver-bench-corners: $(BLOCK_CORNERS:%=driver-bench-%)

$(BLOCK_CORNERS:%=reference-bench-%): reference-bench-%: build/xschem/becat_reference.spice
	$(call block_bench,reference,$*)

$(BLOCK_CORNERS:%=driver-bench-%): driver-bench-%: build/xschem/becat_driver.spice build/xschem/becat_leg.spice
	$(call block_bench,driver,$*)

# one ngspice at a time
.NOTPARALLEL: reference-bench-corners driver-bench-corners

.PHONY: reference-bench driver-bench reference-bench-corners driver-bench-corners
.PHONY: $(BLOCK_CORNERS:%=reference-bench-%) $(BLOCK_CORNERS:%=driver-bench-%)
