# Controller through the stock OpenROAD flow (needs FLOW_HOME)

.PHONY: flow flow-bench

# the flow alone, into build/flow_run
flow:
	rm -rf build/flow_run
	flow/run.sh build/flow_run

# the flow bench: one run and its figures
flow-bench:
	$(PYTHON) benches/flow/run.py
