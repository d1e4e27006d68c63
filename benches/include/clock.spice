* clock at fclk through 50 ohm, first rising edge from t_clk0
* A behavioural source sets no breakpoints, so ngspice does not cut its step at every clock
* edge. The raised-cosine edges have the 10-90% time of a linear t_edge ramp and are centred
* where a pulse source with t_edge edges would centre them, so the duty stays 50%.
.param t_rc = {t_edge*0.8/0.59}
.param t_c0 = {t_clk0 + 0.5*(t_edge - t_rc)}
.func clk_ramp(y) {0.5*(1 - cos(pi*min(max(y/t_rc, 0), 1)))}
.func clk_phase(u) {u - floor(u*fclk)/fclk}
bclk clk_src 0 v = {vdd} * (time < t_c0 ? 0 : clk_ramp(clk_phase(time - t_c0)) - clk_ramp(clk_phase(time - t_c0) - 0.5/fclk))
rclk clk_src clk 50
