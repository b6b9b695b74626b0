# rf figures at tt under each form of M1's model
.PHONY: sensitivity
sensitivity: build/gds/lna_core.gds
	$(PYTHON) -m bronc.sensitivity --out build/sensitivity
