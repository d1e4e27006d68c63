rx_iip3: whole receiver, two tones at LO+80 and LO+150 MHz whose third-order product falls at LO+10 MHz
.include ../spice/dabris_rx.spice
.include include/rx_bench.spice
.include include/mode_linear.spice

* -15 dBm available per tone
.param emf={sqrt(8*50*1e-3*pwr(10,-15/10))}
vtone1 src1 0 dc 0 sin(0 {emf} {f_lo+80e6})
vtone2 src src1 dc 0 sin(0 {emf} {f_lo+150e6})
rsrc src blk 50
cblock blk rfin 100p

xdut rfin clk out_ip out_in out_qp out_qn atest vhold rst_n sclk sdi sload vdd 0 dabris_rx

.control
save v(out_ip) v(out_in)
tran 10p 200n 0
linearize v(out_ip) v(out_in)
set wr_singlescale
set wr_vecnames
wrdata iip3.txt v(out_ip) v(out_in)
.endc
.end
