PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all check test signoff clean
all:

include $(sort $(wildcard mk/*.mk))

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/bronc.toml

check: all test signoff

clean:
	rm -rf build
