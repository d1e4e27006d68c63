blocker_nodes: whole receiver as rx_blocker, with the blocker path's inner nodes saved for the per-stage table
.include ../spice/dabris_rx.spice
.include include/rx_bench.spice
.include include/mode_linear.spice

.param emf=6.3246m
.param pblk_dbm=-8
.param emf_blk={sqrt(8*50*1e-3*pwr(10,pblk_dbm/10))}
.param t_blk=200n
vtone s1 0 dc 0 sin(0 {emf} {f_lo+10e6})
vblk src s1 dc 0 sin(0 {emf_blk} {f_lo+80e6} {t_blk})
rsrc src blk 50
cblock blk rfin 100p

xdut rfin clk out_ip out_in out_qp out_qn atest vhold rst_n sclk sdi sload vdd 0 dabris_rx

.control
save v(rfin) v(xdut.xpre.op) v(xdut.rfx) v(xdut.bb_ip) v(xdut.bb_in) v(xdut.bb_qp) v(xdut.bb_qn)
+ v(out_ip) v(out_in) v(out_qp) v(out_qn)
tran 10p 350n 0
linearize v(rfin) v(xdut.xpre.op) v(xdut.rfx) v(xdut.bb_ip) v(xdut.bb_in) v(xdut.bb_qp) v(xdut.bb_qn)
+ v(out_ip) v(out_in) v(out_qp) v(out_qn)
set wr_singlescale
set wr_vecnames
wrdata nodes.txt v(rfin) v(xdut.xpre.op) v(xdut.rfx) v(xdut.bb_ip) v(xdut.bb_in) v(xdut.bb_qp) v(xdut.bb_qn)
+ v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
.end
