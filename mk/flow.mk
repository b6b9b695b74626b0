# Controller through the stock OpenROAD flow
.PHONY: flow
flow:
	$(PYTHON) flow/controller.py --out build/flow
