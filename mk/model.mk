# the model against the extracted array at one corner, every setting at code(n)
# of the calibrated code: make model [MODEL_CORNER=tt]
MODEL_CORNER ?= tt

model: build/xschem/becat_leg.spice build/xschem/becat_comparator.spice build/xschem/becat_reference.spice \
       build/layout/becat_array_wiring.spice build/extracted/becat_array.spice
	@mkdir -p build/model_work
	signoff sim signoff/becat.toml model --corner $(MODEL_CORNER) --samples 0 | tee build/model_work/model.$(MODEL_CORNER).log
	@grep -q '^model $(MODEL_CORNER): error_ohm=' build/model_work/model.$(MODEL_CORNER).log || \
	  { echo "model: no error_ohm at $(MODEL_CORNER), see build/signoff/becat.sim.model/spec/model/$(MODEL_CORNER)"; exit 1; }

# the model's parameter files alone, from block runs outside signoff
model-parameters: build/xschem/becat_leg.spice build/layout/becat_array_wiring.spice build/extracted/becat_array.spice \
                  build/extracted/becat_comparator.spice build/extracted/becat_reference.spice
	python3 benches/model_parameters.py build/model_work/parameters/$(MODEL_CORNER) --corner $(MODEL_CORNER)

.PHONY: model model-parameters

# one stack finger with each view's source and drain resistance: make stack-finger-tt
$(BLOCK_CORNERS:%=stack-finger-%): stack-finger-%:
	$(call block_bench,stack_finger,$*)

.PHONY: $(BLOCK_CORNERS:%=stack-finger-%)
