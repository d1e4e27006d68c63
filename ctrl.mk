CTRL_VVP := build/ctrl/dabris_ctrl.vvp

.PHONY: ctrl

ctrl: $(CTRL_VVP)

# the ngspice Icarus bridge loads this compiled file through d_cosim
$(CTRL_VVP): rtl/dabris_ctrl.sv
	@mkdir -p build/ctrl
	iverilog -g2012 -Wall -DDABRIS_COSIM -s dabris_ctrl_cosim -o $@ $<
