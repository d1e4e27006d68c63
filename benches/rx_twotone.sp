rx_twotone: whole receiver, tones at LO+10 and LO+30 MHz, mode loaded through the serial pins
.include ../spice/dabris_rx.spice
.include include/rx_bench.spice
.include include/mode_linear.spice

* -40 dBm available per tone from 50 ohm: emf peak sqrt(8 * 50 ohm * 0.1 uW)
.param emf=6.3246m
vtone1 src1 0 dc 0 sin(0 {emf} {f_lo+10e6})
vtone2 src src1 dc 0 sin(0 {emf} {f_lo+30e6})
rsrc src blk 50
cblock blk rfin 100p

xdut rfin clk out_ip out_in out_qp out_qn atest vhold rst_n sclk sdi sload vdd 0 dabris_rx

.control
save v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vdd) v(rfin)
tran 10p 200n 0
linearize v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vdd) v(rfin)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt v(out_ip) v(out_in) v(out_qp) v(out_qn) i(vdd) v(rfin)
.endc
.end
