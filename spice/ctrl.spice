* dabris_ctrl as Icarus cosimulation inside ngspice
* needs build/ctrl/dabris_ctrl.vvp from 'make ctrl'

.subckt dabris_ctrl_a rst_n sclk sdi sload lnta_off pre_off test lo_off lo_rst_n sel1 sel0 vdd vss

* input thresholds
* Both thresholds sit at vdd/2 because a band between them reads as unknown,
* and Verilog counts 0->x and x->1 as two rising edges of sclk.
ain [%vd(rst_n vss) %vd(sclk vss) %vd(sdi vss) %vd(sload vss)]
+ [d_rst_n d_sclk d_sdi d_sload] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic
* The Icarus shim orders ports as the module declares them, inputs first,
* and hands a vector over MSB first (atest_sel[1] then atest_sel[0]).
alogic [d_rst_n d_sclk d_sdi d_sload]
+ [d_lnta_off d_pre_off d_test d_lo_off d_lo_rst_n d_sel1 d_sel0] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/dabris_ctrl.vvp"] delay=100p

* output drivers
* ngspice solves the operating point with every logic output at 0, before the logic has seen
* reset, and an unknown level is shown as 0 too. The outputs are defined so that 0 is linear
* mode with the divider held in reset.
aout [d_lnta_off d_pre_off d_test d_lo_off d_lo_rst_n d_sel1 d_sel0]
+ [%vd(lnta_off vss) %vd(pre_off vss) %vd(test vss) %vd(lo_off vss) %vd(lo_rst_n vss)
+ %vd(sel1 vss) %vd(sel0 vss)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p

.ends
