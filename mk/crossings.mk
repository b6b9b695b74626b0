# Crossing corners, outside CI
CROSSING_CONFIG := crossings/crossings.toml
CROSSING_CORNERS := ff_cold_wcs,ss_hot_bcs,ff_hot_low,ss_cold_high,tt_hot_high,ss_hot_high
CROSSING_BENCHES := rf calibration detector detector_offset comparator core_current gain_lo
CROSSING_OUT := build/crossings
CROSSING_JOBS ?= 2

# The configuration has no rows, so the figures are kept from signoff's own printout.
.PHONY: crossings
crossings: build/rtl/cal_ctrl_cosim.vvp
	@mkdir -p build; status=0; \
	signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  -j $(CROSSING_JOBS) --out $(CROSSING_OUT) > $(CROSSING_OUT).txt 2>&1 || status=1; \
	cat $(CROSSING_OUT).txt; exit $$status
