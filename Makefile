PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all check test signoff clean
all:

include $(sort $(wildcard mk/*.mk))

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: all
	$(MAKE) test
	$(MAKE) signoff

clean:
	rm -rf build
