# crossings of process against passive set and of temperature against supply,
# run outside CI
CROSSINGS := ss_low_cold ss_low_hot ff_high_cold ff_high_hot ff_hot_low_supply ss_cold_high_supply
CROSSING_BLOCKS := reference driver comparator_offset
CROSSING_SIGNOFF := array overshoot overshoot_1v62
crossings_folder := build/crossings
close := )

# every figure a bench must print
crossing_figures_reference := tap_error_pct settle_ns supply_current_ua switch_upper_ohm \
  switch_lower_ohm leakage_na tap_off_v source_resistance_ohm
crossing_figures_driver := base_delay_rise_ns base_delay_fall_ns base_edge_rise_ns base_edge_fall_ns \
  bank_delay_rise_ns bank_delay_fall_ns bank_edge_rise_ns bank_edge_fall_ns base_leakage_na bank_leakage_na
crossing_figures_comparator_offset := offset_mv offset_plus_first_mv offset_minus_first_mv \
  offset_swapped_mv decision_ns supply_current_ua idle_current_na
crossing_figures_array := r50_ohm code
crossing_figures_overshoot := stress_v undershoot_stress_v
crossing_figures_overshoot_1v62 := stress_v undershoot_stress_v

# signoff decks, post-processing and supply
ARRAY_DECK ?= benches/array.sp
OVERSHOOT_DECK ?= benches/overshoot.sp
crossing_post_overshoot := python3 $(CURDIR)/benches/measure.py overshoot --folder .
crossing_post_overshoot_1v62 := $(crossing_post_overshoot)
crossing_supply_overshoot_1v62 := 1.62

# the overshoot row at 1.62 V again, where the crossing's own supply is 1.98 V
crossing_list_overshoot_1v62 = $(filter ff_high_cold ff_high_hot ss_cold_high_supply,$(CROSSINGS))
crossing_list = $(if $(filter undefined,$(origin crossing_list_$(1))),$(CROSSINGS),$(crossing_list_$(1)))

# crossing_run BENCH DECK CORNER_OPTION
# A run passes only with every figure of its bench printed once as a number.
# The loop goes on past a failed run, so every crossing is tried, and the
# target fails at the end.
define crossing_run
	@failed=0; \
	for crossing in $(call crossing_list,$(1)); do \
	  folder=$(crossings_folder)/$(1)/$$crossing; \
	  rm -rf $$folder && mkdir -p $$folder; \
	  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $$folder/.spiceinit; \
	  echo failed > $$folder/status; \
	  if sh benches/corner.sh $(3) $$crossing $(2) $(CURDIR) $(crossing_supply_$(1)) \
	       > $$folder/deck.sp 2> $$folder/run.log \
	     && (cd $$folder && ngspice -b deck.sp >> run.log 2>&1) \
	     && (cd $$folder && $(or $(crossing_post_$(1)),true) >> run.log 2>&1) \
	     && grep -E '^[a-z_0-9]+ = ' $$folder/run.log > $$folder/figures.txt \
	     && ! grep -qiE 'failed|^error|fatal' $$folder/run.log \
	     && awk -v names='$(crossing_figures_$(1))' ' \
	          { count[$$1]++; value[$$1] = $$3 } \
	          END { total = split(names, name); \
	                for (index_name = 1; index_name <= total; index_name++) { \
	                  figure = name[index_name]; \
	                  if (count[figure] != 1 || value[figure] !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$$/) exit 1 } }' \
	          $$folder/figures.txt; then \
	    echo passed > $$folder/status; \
	  else \
	    failed=$$((failed + 1)); \
	  fi; \
	  printf '%s %s %s:' $(1) $$crossing "$$(cat $$folder/status)"; \
	  awk '{ printf " %s %s", $$1, $$3 }' $$folder/figures.txt 2> /dev/null || true; \
	  echo; \
	done; \
	test $$failed -eq 0 || { echo "$(1): $$failed of $(words $(call crossing_list,$(1))) crossings failed, see $(crossings_folder)/$(1)/*/run.log"; exit 1; }
endef

crossings-reference: build/xschem/becat_reference.spice
	$(call crossing_run,reference,benches/reference.sp,)

crossings-driver: build/xschem/becat_driver.spice build/xschem/becat_leg.spice
	$(call crossing_run,driver,benches/driver.sp,)

crossings-comparator_offset: build/xschem/becat_comparator.spice build/xschem/becat_reference.spice
	$(call crossing_run,comparator_offset,benches/comparator_offset.sp,)

crossings-array: $(ARRAY_DECK) $(NETLISTS) build/extracted/becat_array.spice
	$(call crossing_run,array,$(ARRAY_DECK),-s)

crossings-overshoot: $(OVERSHOOT_DECK) $(NETLISTS) build/extracted/becat_array.spice
	$(call crossing_run,overshoot,$(OVERSHOOT_DECK),-s)

crossings-overshoot_1v62: $(OVERSHOOT_DECK) $(NETLISTS) build/extracted/becat_array.spice
	$(call crossing_run,overshoot_1v62,$(OVERSHOOT_DECK),-s)

# summary of every run folder, failed and missing runs included
crossings-summary:
	@mkdir -p $(crossings_folder)
	@{ for bench in $(CROSSING_BLOCKS) $(CROSSING_SIGNOFF); do \
	    case $$bench in \
	    $(foreach bench,$(CROSSING_BLOCKS) $(CROSSING_SIGNOFF),$(bench)$(close) names='$(crossing_figures_$(bench))' crossings='$(call crossing_list,$(bench))' ;;) \
	    esac; \
	    echo "$$bench"; \
	    printf '%-20s %-7s' crossing status; \
	    for name in $$names; do printf ' %s' $$name; done; echo; \
	    for crossing in $$crossings; do \
	      folder=$(crossings_folder)/$$bench/$$crossing; \
	      if [ -f $$folder/status ]; then status=$$(cat $$folder/status); else status='not run'; fi; \
	      printf '%-20s %-7s' $$crossing "$$status"; \
	      for name in $$names; do \
	        value=$$(awk -v name=$$name '$$1 == name { printf "%.4g", $$3 }' $$folder/figures.txt 2> /dev/null || true); \
	        printf ' %*s' $${#name} "$${value:--}"; \
	      done; \
	      echo; \
	    done; \
	    echo; \
	  done; } > $(crossings_folder)/summary.txt
	@cat $(crossings_folder)/summary.txt
	@! grep -qE '^[a-z_]+ +failed' $(crossings_folder)/summary.txt || { echo "crossings: a run failed"; exit 1; }

# the block benches alone, then the summary, even after a failed bench
crossings-blocks:
	status=0; \
	for bench in $(CROSSING_BLOCKS); do $(MAKE) --no-print-directory crossings-$$bench || status=1; done; \
	$(MAKE) --no-print-directory crossings-summary || status=1; \
	exit $$status

crossings:
	status=0; \
	for bench in $(CROSSING_BLOCKS) $(CROSSING_SIGNOFF); do $(MAKE) --no-print-directory crossings-$$bench || status=1; done; \
	$(MAKE) --no-print-directory crossings-summary || status=1; \
	exit $$status

.PHONY: crossings crossings-blocks crossings-summary
.PHONY: $(CROSSING_BLOCKS:%=crossings-%) $(CROSSING_SIGNOFF:%=crossings-%)
