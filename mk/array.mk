# replica bank bit weights: make replica-bit-weights [REPLICA_CORNER=tt]
REPLICA_CORNER ?= ss_cold
replica_run := build/bench/replica_weights/$(REPLICA_CORNER)

replica-bit-weights: build/xschem/becat_leg.spice spice/becat_array.spice build/layout/becat_array_wiring.spice
	rm -rf $(replica_run)
	mkdir -p $(replica_run)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(replica_run)/.spiceinit
	sh benches/corner.sh $(REPLICA_CORNER) benches/replica_weights.sp $(CURDIR) > $(replica_run)/replica_weights.sp
	cd $(replica_run) && ngspice -b replica_weights.sp > run.log 2>&1
	grep -E '^[a-z_0-9]+ = ' $(replica_run)/run.log | tee $(replica_run)/figures.txt
	test $$(grep -cE '^weight_bit[0-5] = [-0-9.e+]+$$' $(replica_run)/figures.txt) -eq 6 || \
	  { echo "replica-bit-weights: six weights not printed, see $(replica_run)/run.log"; exit 1; }
	! grep -qE 'failed|Error' $(replica_run)/run.log || \
	  { echo "replica-bit-weights: a simulation failed, see $(replica_run)/run.log"; exit 1; }

.PHONY: replica-bit-weights
