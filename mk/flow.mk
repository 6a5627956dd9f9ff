# stock flow outside signoff
flow:
	flow/run.sh build/flow_work

.PHONY: flow

# picture of the routed block from the last make flow
flow-picture: scripts/plot_layout.py
	@test -n "$$PYTHON_EXE" || { echo "flow-picture: PYTHON_EXE (a Python with KLayout's module) is not set"; exit 1; }
	$$PYTHON_EXE scripts/plot_layout.py build/flow_work/results/sky130hd/becat_ctrl/base/6_final.gds \
	  becat_ctrl doc/becat_ctrl.png 600

.PHONY: flow-picture
