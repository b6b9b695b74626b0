# Controller through the stock OpenROAD flow
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py --out build/flow
