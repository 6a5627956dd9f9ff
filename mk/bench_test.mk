# measurements of the benches that compute their figures in their control
# block, run on signals of known answer: each case in tests/cases/BENCH_*.sp
# is a circuit that the control block of benches/BENCH.sp runs on; a case
# expects its figures within 0.01, or expects the run to fail (an error, a
# failed measure or no figure); figure lines are left out of the error
# search, since a figure's name may hold the word
MEASURED_BENCHES := driver_edge reference_tap comparator
bench_test_figure_driver_edge := edge_ns
bench_test_figure_reference_tap := tap_error_pct
bench_test_figure_comparator := offset_mv

bench-test:
	@failed=0; \
	for bench in $(MEASURED_BENCHES); do \
	  case $$bench in \
	  $(foreach bench,$(MEASURED_BENCHES),$(bench)$(close) figure=$(bench_test_figure_$(bench)) ;;) \
	  esac; \
	  cases=$$(ls tests/cases/$${bench}_*.sp 2> /dev/null); \
	  test -n "$$cases" || { echo "$$bench: no cases in tests/cases"; failed=1; }; \
	  for case in $$cases; do \
	    name=$$(basename $$case .sp); folder=build/bench_test/$$name; \
	    rm -rf $$folder && mkdir -p $$folder; \
	    printf 'set ngbehavior=hsa\nset num_threads=1\n' > $$folder/.spiceinit; \
	    { cat $$case; awk '/^\.control/,/^\.endc/' benches/$$bench.sp; echo .end; } > $$folder/deck.sp; \
	    (cd $$folder && ngspice -b deck.sp > run.log 2>&1) || true; \
	    if grep -vE '^[a-z_0-9]+ = ' $$folder/run.log | grep -qiE 'error|failed' || \
	       ! grep -qE "^$$figure = [-+0-9.eE]+$$" $$folder/run.log; then \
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
	done; \
	test $$failed -eq 0

test: bench-test

.PHONY: bench-test
