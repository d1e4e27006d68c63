* dabris_rx: the whole receiver input
.include tia.spice
.include ctrl.spice

.subckt dabris_rx rfin clk out_ip out_in out_qp out_qn atest vhold rst_n sclk sdi sload vdd vss

* mode register, cosimulated, and the buffers that turn its safe-at-zero outputs into enables
xctrl rst_n sclk sdi sload lnta_off pre_off test lo_off lo_rst_n sel1 sel0 vdd vss dabris_ctrl_a
xbuf lnta_off pre_off lo_off lo_rst_n lnta_en pre_en lo_en lo_rst vdd vss mode_buf

* bias is always on while powered
xbias vdd ib_lnta ib_pre ib_tia_i ib_tia_q vcm vcm_bb vzg vdd vss bias

* rf input
xlnta rfin rfx lnta_en ib_lnta vdd vss lnta
xpre rfin loz0 loz1 loz2 loz3 test vhold ib_pre vzg pre_en vdd vss preselect

* lo generation
xdiv clk lo_rst ph0 ph1 ph2 ph3 vdd vss lo_div
xdrv ph0 ph1 ph2 ph3 lo_en test lom0 lom1 lom2 lom3 loz0 loz1 loz2 loz3 vdd vss lo_drv

* mixer and baseband
xmix rfx lom0 lom1 lom2 lom3 bb_ip bb_qp bb_in bb_qn vss mixer
xtia_i bb_ip bb_in out_ip out_in vcm ib_tia_i vdd vss tia
xtia_q bb_qp bb_qn out_qp out_qn vcm ib_tia_q vdd vss tia

* test output
xmux out_ip out_in out_qp out_qn sel1 sel0 test vhold atest vss atest_mux
.ends
