# Icarus image of the controller for d_cosim
RTL_BUILD := build/rtl
RTL_SOURCES := rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
IVERILOG ?= iverilog

all: $(RTL_BUILD)/cal_ctrl_cosim.vvp

$(RTL_BUILD)/cal_ctrl_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s cal_ctrl_cosim -o $@ $(RTL_SOURCES)
