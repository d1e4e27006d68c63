CTRL_VVP := build/ctrl/dabris_ctrl.vvp
CTRL_BENCH_VVP := build/ctrl/ctrl_bench.vvp
CTRL_BENCH_SOURCES := tb/ctrl_bench.sv rtl/dabris_ctrl.sv model/dabris_model.sv
CTRL_PARAMS := model/tt.params

.PHONY: ctrl ctrl-bench

ctrl: $(CTRL_VVP)

# the ngspice Icarus bridge loads this compiled file through d_cosim
$(CTRL_VVP): rtl/dabris_ctrl.sv
	@mkdir -p build/ctrl
	iverilog -g2012 -Wall -DDABRIS_COSIM -s dabris_ctrl_cosim -o $@ $<

# controller testbench, driving the receiver model
ctrl-bench: $(CTRL_BENCH_VVP) $(CTRL_PARAMS)
	vvp -n $(CTRL_BENCH_VVP) +params=$(CTRL_PARAMS)

$(CTRL_BENCH_VVP): $(CTRL_BENCH_SOURCES)
	@mkdir -p build/ctrl
	iverilog -g2012 -Wall -s ctrl_bench -o $@ $^
