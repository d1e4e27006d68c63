Controller word lost after a load without edges
===============================================

The controller's testbench (`tb/ctrl_bench.sv`) found that a word of exactly eight `sclk` edges
was refused when the load before it had no edge since the load before that. Each load toggled
the sload side's epoch bit, so two loads without an edge between toggled it back into agreement
with the sclk side's. The next word's first edge then did not restart the edge count, the count
stood at nine after eight edges, and the load kept the old mode. In the bench, linear mode was
not applied after the sequence 0x0A, a load with no edges, 0x0B, so the receiver's gain seen
through the model stayed at no path.

A load now sets its epoch to the inverse of the sclk side's instead of toggling it. That bit is
read while `sclk` is quiet, as the shift register and the count already are. The bench then
counts no error, and the planted fault `mode_lsb_first` still gives 503.
