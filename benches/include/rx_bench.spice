* receiver bench surroundings: supply, 2 GHz clock through 50 ohm, vhold held low, output loads
.param f_lo=1e9
.param t_edge=30p

vdd vdd 0 {vdd}
.param fclk={2*f_lo}
.param t_clk0=0
.include clock.spice
vvhold vhold_src 0 0
rvhold vhold_src vhold 50

cout_ip out_ip 0 1p
cout_in out_in 0 1p
cout_qp out_qp 0 1p
cout_qn out_qn 0 1p
catest atest 0 1p
