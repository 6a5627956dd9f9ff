# stock flow outside signoff
flow:
	flow/run.sh build/flow_work

.PHONY: flow

# picture of the routed block from the last make flow
flow-picture: flow/plot.py
	$$PYTHON_EXE flow/plot.py

.PHONY: flow-picture
