rx_multitone: whole receiver, six tones at LO +2.5, -5, +7.5, -10, +12.5 and -15 MHz, S11 from the rfin voltage and current
.include ../spice/dabris_rx.spice
.include include/rx_bench.spice
.include include/mode_linear.spice

* -40 dBm available per tone
.param emf=6.3246m
vtone1 s1 0 dc 0 sin(0 {emf} {f_lo+2.5e6})
vtone2 s2 s1 dc 0 sin(0 {emf} {f_lo-5e6})
vtone3 s3 s2 dc 0 sin(0 {emf} {f_lo+7.5e6})
vtone4 s4 s3 dc 0 sin(0 {emf} {f_lo-10e6})
vtone5 s5 s4 dc 0 sin(0 {emf} {f_lo+12.5e6})
vtone6 src s5 dc 0 sin(0 {emf} {f_lo-15e6})
rsrc src blk 50
cblock blk rin 100p
vprobe rin rfin 0

xdut rfin clk out_ip out_in out_qp out_qn atest vhold rst_n sclk sdi sload vdd 0 dabris_rx

.control
save v(rfin) i(vprobe)
tran 10p 500n 0
linearize v(rfin) i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata multitone.txt v(rfin) i(vprobe)
.endc
.end
