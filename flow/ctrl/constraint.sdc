# ns and pf, as the liberty has them
set period 8.0

create_clock -name sclk -period $period [get_ports sclk]
# sload is a strobe from the tester, timed at sclk's period
create_clock -name sload -period $period [get_ports sload]

# The tester drives each pin through a board: a quarter of the period outside, latest, and
# 0.1 ns earliest, which also meets signoff's default port budgets (2.0 ns late, 0.1 ns early).
set_input_delay -clock sclk -max 2.0 [get_ports sdi]
set_input_delay -clock sclk -min 0.1 [get_ports sdi]
# rst_n rises while both clocks are low, so its budget counts from their falling edges.
foreach clock {sclk sload} {
    set_input_delay -clock $clock -clock_fall -add_delay -max 2.0 [get_ports rst_n]
    set_input_delay -clock $clock -clock_fall -add_delay -min 0.1 [get_ports rst_n]
}
# The mode outputs leave from sload registers for the receiver's own blocks: a quarter of the
# period for the wiring and its loads, and nothing earliest.
set_output_delay -clock sload -max 2.0 [all_outputs]
set_output_delay -clock sload -min 0.0 [all_outputs]

# the driver and load of signoff's default port limits
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# The protocol keeps each clock quiet while the other rises, so a crossing has no hold check,
# and its data must settle within one period, which the tester leaves between the two clocks' edges.
set_max_delay $period -ignore_clock_latency -from [get_clocks sclk] -to [get_clocks sload]
set_max_delay $period -ignore_clock_latency -from [get_clocks sload] -to [get_clocks sclk]
# no hold check on the crossings, as above
set_false_path -hold -from [get_clocks sclk] -to [get_clocks sload]
set_false_path -hold -from [get_clocks sload] -to [get_clocks sclk]

# 5% on every cell and net delay, early and late
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
