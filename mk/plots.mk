# Datasheet plots from a folder that holds spec/, with the calibration plot from CAL_RUN and the model's from MODEL_RUN
RUN ?= build/signoff/bronc
CAL_RUN ?= $(RUN)
MODEL_RUN ?= $(RUN)

.PHONY: plots
plots:
	$(PYTHON) -m bronc.plots $(RUN) --calibration-run $(CAL_RUN) --model-run $(MODEL_RUN) --out doc/plots $(if $(RUN_NAME),--name "$(RUN_NAME)")

# datasheet table from the same run's values.csv
.PHONY: datasheet-table
datasheet-table:
	$(PYTHON) -m bronc.datasheet $(RUN) $(if $(RUN_NAME),--name "$(RUN_NAME)")
