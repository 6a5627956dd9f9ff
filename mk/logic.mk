# logic bench outside signoff: reset test on rtl, netlist and model, then the
# self-checking bench around the model; builds in build/logic
logic:
	python3 benches/logic.py --work build/logic

.PHONY: logic
