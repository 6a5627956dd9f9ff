# replica bank bit weights: make replica-bit-weights [REPLICA_CORNER=tt]
REPLICA_CORNER ?= ss_cold
replica_run := build/bench/replica_weights/$(REPLICA_CORNER)

replica-bit-weights: build/xschem/becat_leg.spice spice/becat_array.spice build/layout/becat_array_wiring.spice
	$(call block_bench,replica_weights,$(REPLICA_CORNER))
	@test $$(grep -cE '^weight_bit[0-5] = [-0-9.e+]+$$' $(replica_run)/figures.txt) -eq 6 || \
	  { echo "replica-bit-weights: six weights not printed, see $(replica_run)/run.log"; exit 1; }

.PHONY: replica-bit-weights
