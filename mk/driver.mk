# becat_driver drawn by layout/becat_driver.tcl
layout-driver: build/layout/becat_driver.gds

# the script's own drc count must be zero too
build/layout/becat_driver.gds: layout/becat_driver.tcl layout/draw.tcl
	$(call draw_layout,becat_driver,&& grep -q '^drc errors = 0$$' build/layout/becat_driver.log)

layout-driver-extract: build/extracted/becat_driver.spice

build: build/layout/becat_driver.gds

# the edge bench's measurements on signals of known edges: each case in
# tests/cases/driver_edge_*.sp runs with the bench's control block; a case
# expects its figures within 0.01 ns, or expects the run to fail (an error,
# a failed measure or no edge_ns)
driver-edge-test:
	@failed=0; \
	for case in tests/cases/driver_edge_*.sp; do \
	  name=$$(basename $$case .sp); folder=/tmp/driver_test/$$name; \
	  rm -rf $$folder && mkdir -p $$folder; \
	  printf 'set ngbehavior=hsa\nset num_threads=1\n' > $$folder/.spiceinit; \
	  { cat $$case; awk '/^\.control/,/^\.endc/' benches/driver_edge.sp; echo .end; } > $$folder/deck.sp; \
	  (cd $$folder && ngspice -b deck.sp > run.log 2>&1) || true; \
	  if grep -qiE 'error|failed' $$folder/run.log || ! grep -qE '^edge_ns = [-+0-9.eE]+$$' $$folder/run.log; then \
	    result=failure; else result=figures; fi; \
	  if grep -q '^\* expect failure' $$case; then \
	    test $$result = failure || { echo "$$name: the run should fail"; failed=1; }; \
	  elif test $$result = failure; then \
	    echo "$$name: the run failed, see $$folder/run.log"; failed=1; \
	  else \
	    awk 'NR == FNR { if ($$1 == "*" && $$2 == "expect") { want[$$3] = $$5; wanted++ } next } \
	         $$2 == "=" && ($$1 in want) { seen[$$1]++; got[$$1] = $$3 } \
	         END { if (!wanted) { print "no expected figures"; exit 1 } \
	               for (k in want) if (seen[k] != 1 || got[k] - want[k] > 0.01 || want[k] - got[k] > 0.01) \
	                 { print k " = " got[k] ", expected " want[k]; bad = 1 } exit bad }' $$case $$folder/run.log \
	      || { echo "$$name: wrong figures"; failed=1; }; \
	  fi; \
	  echo "$$name: $$result"; \
	done; \
	test $$failed -eq 0

test: driver-edge-test

.PHONY: layout-driver layout-driver-extract driver-edge-test
