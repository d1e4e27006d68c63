rx_blocker: whole receiver, wanted tone at LO+10 MHz, CW blocker at LO+80 MHz switched on at 200 ns
.include ../spice/dabris_rx.spice
.include include/rx_bench.spice
.include include/mode_linear.spice

* wanted tone -40 dBm; blocker pblk_dbm available from 50 ohm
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
save v(out_ip) v(out_in)
tran 10p 350n 0
linearize v(out_ip) v(out_in)
set wr_singlescale
set wr_vecnames
wrdata blocker.txt v(out_ip) v(out_in)
.endc
.end
