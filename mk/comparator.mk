# comparator offset bench: make comparator-offset [COMPARATOR_CORNER=ss_cold]
COMPARATOR_CORNER ?= tt
comparator_run := build/comparator_offset/$(COMPARATOR_CORNER)

comparator-offset: build/xschem/becat_comparator.spice build/xschem/becat_reference.spice
	rm -rf $(comparator_run)
	mkdir -p $(comparator_run)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(comparator_run)/.spiceinit
	sh benches/corner.sh $(COMPARATOR_CORNER) benches/comparator_offset.sp $(CURDIR) \
	  > $(comparator_run)/comparator_offset.sp
	cd $(comparator_run) && { ngspice -b comparator_offset.sp > run.log 2>&1; status=$$?; \
	  grep -iE '^(error|comparator_offset|[a-z_]+ = )' run.log; \
	  test $$status -eq 0 || echo "comparator-offset: ngspice exit $$status, see $(comparator_run)/run.log"; \
	  exit $$status; }

.PHONY: comparator-offset
