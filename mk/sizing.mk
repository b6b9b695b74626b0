# Device tables and the exploration of the cascode core
SIZING_ENV := OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1

.PHONY: lut-ss_hot lut-ss_cold lut-ff_cold explore bench-explore compare-explore

all: build/lut/tt.npz

build/lut/%.npz: bronc/lut.py
	$(SIZING_ENV) $(PYTHON) -m bronc.lut $*

lut-ss_hot: build/lut/ss_hot.npz
lut-ss_cold: build/lut/ss_cold.npz
lut-ff_cold: build/lut/ff_cold.npz

build/explore/choice.json: build/lut/tt.npz bronc/explore.py
	$(SIZING_ENV) $(PYTHON) -m bronc.explore --corner tt

explore: build/explore/choice.json

bench-explore: build/lut/tt.npz
	$(SIZING_ENV) $(PYTHON) -m bronc.explore --corner tt --bench

# the chosen point against ngspice at every corner, biased as the circuit biases M1
compare-explore: build/explore/choice.json build/lut/tt.npz build/lut/ss_hot.npz build/lut/ss_cold.npz build/lut/ff_cold.npz
	$(SIZING_ENV) $(PYTHON) -m bronc.explore --compare
